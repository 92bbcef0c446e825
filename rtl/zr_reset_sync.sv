// Reset synchroniser

module zr_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic meta;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {sync_rst_n, meta} <= 2'b00;
        else        {sync_rst_n, meta} <= {meta, 1'b1};
    end

endmodule
