module medhold_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pk,
    input  logic        stop,
    input  logic        test,
    input  logic [15:0] count,
    output logic        gate,
    output logic        hold,
    output logic        reset
);

    localparam logic [15:0] CLEAR_CLOCKS   = 16'd10;
    localparam logic [15:0] SETTLE_CLOCKS  = 16'd30;
    localparam logic [15:0] DISCARD_CLOCKS = 16'd20;
    localparam logic [15:0] HOLD_CLOCKS    = 16'd100;
    localparam logic [6:0]  STOP_CLOCKS    = 7'd100;

    typedef enum logic [1:0] {
        CLEAR  = 2'd0,
        SETTLE = 2'd1,
        TRACK  = 2'd2,
        HOLD   = 2'd3
    } state_t;

    state_t      state, state_next;
    logic [15:0] timer, timer_next;
    logic [6:0]  stop_timer, stop_timer_next;
    logic        pk_meta, pk_sync, stop_meta, stop_sync;
    logic [15:0] hold_clocks;

    // count 0 to 99 still gives the normal hold
    assign hold_clocks = (test && count > HOLD_CLOCKS) ? count : HOLD_CLOCKS;

    always_comb begin
        state_next      = state;
        timer_next      = timer + 16'd1;
        stop_timer_next = 7'd0;

        case (state)
            CLEAR:
                if (timer == CLEAR_CLOCKS - 16'd1) begin
                    state_next = SETTLE;
                    timer_next = 16'd0;
                end

            SETTLE:
                if (timer == SETTLE_CLOCKS - 16'd1) begin
                    state_next = TRACK;
                    timer_next = 16'd0;
                end

            TRACK: begin
                if (timer == DISCARD_CLOCKS)
                    timer_next = timer;
                if (stop_sync)
                    stop_timer_next = stop_timer + 7'd1;

                // a peak this early began during the reset
                if (pk_sync) begin
                    state_next = HOLD;
                    if (timer < DISCARD_CLOCKS)
                        state_next = CLEAR;
                    timer_next = 16'd0;
                end else if (stop_sync && stop_timer == STOP_CLOCKS - 7'd1) begin
                    state_next = CLEAR;
                    timer_next = 16'd0;
                end
            end

            HOLD:
                if (timer >= hold_clocks - 16'd1) begin
                    state_next = CLEAR;
                    timer_next = 16'd0;
                end

            default: begin
                state_next = CLEAR;
                timer_next = 16'd0;
            end
        endcase
    end

    // the first edge after rst_n rises can move only timer bit 0 and the synchroniser inputs, so the release needs no synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= CLEAR;
            timer      <= 16'd0;
            stop_timer <= 7'd0;
            pk_meta    <= 1'b0;
            pk_sync    <= 1'b0;
            stop_meta  <= 1'b0;
            stop_sync  <= 1'b0;
            reset      <= 1'b1;
            gate       <= 1'b0;
            hold       <= 1'b0;
        end else begin
            state      <= state_next;
            timer      <= timer_next;
            stop_timer <= stop_timer_next;
            pk_meta    <= pk;
            pk_sync    <= pk_meta;
            stop_meta  <= stop;
            stop_sync  <= stop_meta;
            reset      <= (state_next == CLEAR) || (state_next == SETTLE);
            gate       <= (state_next == SETTLE) || (state_next == TRACK);
            hold       <= (state_next == HOLD);
        end
    end

endmodule
