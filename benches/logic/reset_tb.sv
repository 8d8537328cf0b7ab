`timescale 1ps/1fs

module reset_tb;

    localparam real TCLK_PS = 25000.0;
    localparam real DIVCLK_HALF_PS = 690.0;

    logic tclk = 1'b0;
    logic tm = 1'bx;
    logic divclk = 1'bx;
    logic divider_on = 1'b0;
    wire tdo;
    wire tvalid;

    logic checking = 1'b0;
    int reset_unknowns = 0;
    int reset_checks = 0;

    huitone_count dut (.tclk(tclk), .tm(tm), .divclk(divclk), .tdo(tdo), .tvalid(tvalid));

    always #(TCLK_PS / 2) tclk = ~tclk;

    // divided clock at 2.9 GHz over four while the divider runs, low otherwise
    always begin
        wait (divider_on);
        #(DIVCLK_HALF_PS) divclk = divider_on ? ~divclk : 1'b0;
    end

    always @(negedge tm) begin
        @(tclk);
        checking = 1'b1;
    end

    always @(tclk or tdo or tvalid) begin
        if (checking) begin
            reset_checks++;
            if ((tdo !== 1'b0 && tdo !== 1'b1) || (tvalid !== 1'b0 && tvalid !== 1'b1)) begin
                reset_unknowns++;
                $display("unknown at %.3f ns: tdo %b, tvalid %b", $realtime / 1000.0, tdo, tvalid);
            end
        end
    end

    task automatic count_for(real duration_ps);
        divclk = 1'b0;
        tm = 1'b1;
        #(80000.0);
        divider_on = 1'b1;
        #(duration_ps);
        tm = 1'b0;
        divider_on = 1'b0;
        #(3 * TCLK_PS);
    endtask

    initial begin
        // power-on: every flip-flop unknown, tm settles low with divclk still unknown
        #3100;
        tm = 1'b0;
        #(4 * TCLK_PS);
        divclk = 1'b0;
        #(2 * TCLK_PS);

        // a whole count, tm falling in the gate window, during the shift and right after release
        count_for(60 * TCLK_PS);
        count_for(30 * TCLK_PS + 7000.0);
        count_for(47 * TCLK_PS + 12000.0);
        count_for(2 * TCLK_PS + 300.0);
        count_for(60 * TCLK_PS);

        $display("reset_checks = %0d", reset_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
