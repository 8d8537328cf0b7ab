module huitone_count (
    input  logic tclk,
    input  logic tm,
    input  logic divclk,
    output logic tdo,
    output logic tvalid
);

    // an all-ones seed lets synthesis use reset-only flip-flops holding the
    // complement, where the feedback is still a single xnor
    localparam logic [8:0] SEED = 9'h1ff;
    localparam logic [5:0] GATE_OPEN = 6'd23;
    localparam logic [5:0] GATE_CLOSE = 6'd39;
    localparam logic [5:0] LOAD = 6'd42;
    localparam logic [5:0] LAST_BIT = 6'd50;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] step;
    logic       gate;
    logic       valid;
    logic [8:0] shift;
    logic [1:0] gate_sync;
    logic [8:0] lfsr;

    // reset release
    always_ff @(posedge tclk or negedge tm)
        if (!tm)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // sequencer
    always_ff @(posedge tclk or negedge reset_n)
        if (!reset_n) begin
            step  <= '0;
            gate  <= 1'b0;
            valid <= 1'b0;
            shift <= '0;
        end else begin
            if (step != '1)
                step <= step + 1'b1;
            gate  <= step >= GATE_OPEN && step < GATE_CLOSE;
            valid <= step >= LOAD && step <= LAST_BIT;

            // the lfsr has been frozen for three cycles when it is copied.
            // The register shifts on every other cycle too, zeros before the
            // copy and after the last bit, where tdo is held low; an enable
            // would cost a leaking mux2 a bit in power-down
            if (step == LOAD)
                shift <= lfsr;
            else
                shift <= {shift[7:0], 1'b0};
        end

    // outputs change on the falling edge so the tester samples on the rising edge
    always_ff @(negedge tclk or negedge reset_n)
        if (!reset_n) begin
            tdo    <= 1'b0;
            tvalid <= 1'b0;
        end else begin
            tdo    <= valid & shift[8];
            tvalid <= valid;
        end

    // divided clock domain
    // divclk is held low while the divider is off, so this reset is
    // asynchronous in both directions. At release the gate is low and every
    // flip-flop already holds its reset value.
    always_ff @(posedge divclk or negedge reset_n)
        if (!reset_n) begin
            gate_sync <= 2'b00;
            lfsr      <= SEED;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1])
                lfsr <= {lfsr[7:0], lfsr[8] ^ lfsr[4]};
        end

endmodule
