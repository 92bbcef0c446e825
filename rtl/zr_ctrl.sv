// ZARIN-RATIO conversion control

module zr_ctrl (
    input  logic        rst_n,
    input  logic        en,
    input  logic        win,
    input  logic        clk_a,
    input  logic        clk_b,
    output logic        ana_en,
    output logic        swap,
    output logic [12:0] code,
    output logic        code_win,
    output logic        done,
    output logic        busy
);

    localparam int WAIT_PERIODS = 64;
    localparam int GAP_PERIODS  = 32;
    localparam int MUX_PERIODS  = 16;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        CLOSE,
        GAP,
        PUBLISH
    } state_t;

    state_t      state;
    logic        active;
    logic        ref_clk, ptat_clk, control_clk, code_clk;
    logic        mux_wake, mux_clk_a, mux_clk_b;
    logic        control_wake;
    logic        en_sync, win_sync, live_sync, ack_sync;
    logic        window;
    logic        second_half;
    logic        counting;
    logic        ref_enable, ref_done;
    logic        clear;
    logic        live_seen, live_last;
    logic [6:0]  wait_count;
    logic [12:0] ref_count;
    logic [12:0] ptat_count;
    logic        ptat_gate, ptat_live, ptat_full;

    // Keep the rings running until a stop request is taken, so that a code
    // being published is never cut short by an EN edge.
    assign ana_en = en | active;
    assign busy   = (state == COUNT) || (state == CLOSE) || (state == GAP) || (state == PUBLISH);

    // Route the ring carrying V_REF to the reference side. Reset reaches
    // the mux flops without a synchroniser: a flop whose input is high at
    // the release is a synchroniser's first stage, and both outputs stay
    // low until a mux has seen its own ring, so no other flop can see a
    // clock edge near the release.
    zr_clock_mux ref_mux (
        .select_a(swap), .clk_a(clk_a), .clk_b(clk_b), .flop_clk_a(mux_clk_a), .flop_clk_b(mux_clk_b),
        .a_rst_n(rst_n), .b_rst_n(rst_n), .clk(ref_clk)
    );
    zr_clock_mux ptat_mux (
        .select_a(~swap), .clk_a(clk_a), .clk_b(clk_b), .flop_clk_a(mux_clk_a), .flop_clk_b(mux_clk_b),
        .a_rst_n(rst_n), .b_rst_n(rst_n), .clk(ptat_clk)
    );

    // Clock the muxes' flops only around a swap. mux_wake is set from reset
    // and at least one control edge before swap moves, and cleared only once
    // both muxes have settled, so the gates never stop a mux halfway.
    zr_clock_gate mux_gate_a (.clk(clk_a), .enable(mux_wake), .gated_clk(mux_clk_a));
    zr_clock_gate mux_gate_b (.clk(clk_b), .enable(mux_wake), .gated_clk(mux_clk_b));

    // EN is watched at every reference edge, so a stop is seen at once
    zr_sync en_s (.clk(ref_clk), .rst_n(rst_n), .d(en), .q(en_sync));

    // Reference counter, 13-bit ripple. It runs on through the second half,
    // so a half window ends when the count first reaches N or 2N.
    always_comb begin
        unique case ({window, second_half})
            2'b00:   ref_done = ref_count[7];
            2'b01:   ref_done = ref_count[8];
            2'b10:   ref_done = ref_count[11];
            default: ref_done = ref_count[12];
        endcase
    end

    // The counter stops itself on the edge that completes the half window,
    // and the PTAT gate follows this enable rather than the count flag.
    assign ref_enable = counting & ~ref_done;

    zr_ripple #(.WIDTH(13)) ref_counter (
        .clk(ref_clk), .enable(ref_enable), .clear(clear), .rst_n(rst_n), .count(ref_count)
    );

    // Control clock. While counting, the control takes only the edges where
    // the low four bits of the count read 7, which watch WIN and never meet
    // the edge that sets ref_done. Every edge passes until the PTAT gate is
    // seen open, so that CLOSE never reads a stale acknowledge, and again
    // once the count stops or EN is seen low.
    assign control_wake = ~counting | ref_done | ~en_sync | ~ack_sync | (ref_count[3:0] == 4'd7);

    zr_clock_gate control_gate (.clk(ref_clk), .enable(control_wake), .gated_clk(control_clk));

    // Synchronise the other inputs into the control domain
    zr_sync win_s  (.clk(control_clk), .rst_n(rst_n), .d(win),       .q(win_sync));
    zr_sync live_s (.clk(control_clk), .rst_n(rst_n), .d(ptat_live), .q(live_sync));
    zr_sync ack_s  (.clk(control_clk), .rst_n(rst_n), .d(ptat_gate), .q(ack_sync));

    // Conversion sequence
    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            active      <= 1'b0;
            swap        <= 1'b0;
            window      <= 1'b0;
            second_half <= 1'b0;
            counting    <= 1'b0;
            clear       <= 1'b1;
            wait_count  <= '0;
            live_seen   <= 1'b0;
            live_last   <= 1'b0;
            mux_wake    <= 1'b1;
        end else begin
            live_last <= live_sync;
            if (live_sync != live_last) live_seen <= 1'b1;

            unique case (state)
                // Stop the rings once EN is seen low
                IDLE: begin
                    counting   <= 1'b0;
                    clear      <= 1'b1;
                    wait_count <= '0;
                    live_seen  <= 1'b0;
                    mux_wake   <= 1'b1;
                    active     <= en_sync;
                    if (en_sync) state <= SETTLE;
                end

                // Wait for both rings to settle before the first window
                SETTLE: begin
                    if (wait_count != WAIT_PERIODS[6:0]) wait_count <= wait_count + 7'd1;
                    if (!en_sync) begin
                        state <= IDLE;
                    end else if (wait_count == WAIT_PERIODS[6:0] && live_seen) begin
                        window      <= win_sync;
                        second_half <= 1'b0;
                        clear       <= 1'b0;
                        counting    <= 1'b1;
                        mux_wake    <= 1'b0;
                        state       <= COUNT;
                    end
                end

                COUNT: begin
                    if (!en_sync) begin
                        counting <= 1'b0;
                        state    <= IDLE;
                    end else if (win_sync != window) begin
                        counting <= 1'b0;
                        clear    <= 1'b1;
                        state    <= CLOSE;
                    end else if (ref_done) begin
                        counting <= 1'b0;
                        mux_wake <= ~second_half;
                        state    <= CLOSE;
                    end
                end

                // Wait until the PTAT gate is seen closed
                CLOSE: begin
                    wait_count <= '0;
                    if (!en_sync && (clear || !second_half)) begin
                        state <= IDLE;
                    end else if (!ack_sync) begin
                        if (clear) begin
                            window      <= win_sync;
                            second_half <= 1'b0;
                            clear       <= 1'b0;
                            counting    <= 1'b1;
                            state       <= COUNT;
                        end else if (second_half) begin
                            state <= PUBLISH;
                        end else begin
                            swap  <= ~swap;
                            state <= GAP;
                        end
                    end
                end

                // Let the swapped channels settle before the second half
                GAP: begin
                    wait_count <= wait_count + 7'd1;
                    if (wait_count == MUX_PERIODS[6:0] - 7'd1) mux_wake <= 1'b0;
                    if (!en_sync) begin
                        state <= IDLE;
                    end else if (win_sync != window) begin
                        clear <= 1'b1;
                        state <= CLOSE;
                    end else if (wait_count == GAP_PERIODS[6:0] - 7'd1) begin
                        second_half <= 1'b1;
                        counting    <= 1'b1;
                        state       <= COUNT;
                    end
                end

                PUBLISH: begin
                    clear       <= 1'b1;
                    second_half <= 1'b0;
                    if (en_sync) begin
                        state <= CLOSE;
                    end else begin
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Output register, clocked only at a publish from the frozen PTAT count
    zr_clock_gate code_gate (.clk(control_clk), .enable(state == PUBLISH), .gated_clk(code_clk));

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            code_win <= 1'b0;
            done     <= 1'b0;
        end else begin
            code     <= ptat_count;
            code_win <= window;
            done     <= ~done;
        end
    end

    // PTAT side: the gate follows the reference enable through one
    // synchroniser for both edges, so the PTAT window spans exactly the
    // reference count.
    zr_sync gate_s (.clk(ptat_clk), .rst_n(rst_n), .d(ref_enable), .q(ptat_gate));

    always_ff @(posedge ptat_clk or negedge rst_n) begin
        if (!rst_n) ptat_live <= 1'b0;
        else        ptat_live <= ~ptat_live;
    end

    // Saturate at 8191 instead of wrapping
    assign ptat_full = &ptat_count;

    zr_ripple #(.WIDTH(13)) ptat_counter (
        .clk(ptat_clk), .enable(ptat_gate & ~ptat_full), .clear(clear), .rst_n(rst_n), .count(ptat_count)
    );

endmodule
