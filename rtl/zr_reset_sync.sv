// Reset synchroniser

// Asserts at once and releases on the second clock edge
module zr_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    zr_sync release_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(sync_rst_n));

endmodule
