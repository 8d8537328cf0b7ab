module logic_decode_tb;

    `include "lfsr_steps.svh"

    logic [8:0] states [0:15];
    int count;

    initial begin
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        $readmemh("states.hex", states, 0, count - 1);
        for (int k = 0; k < count; k++)
            $display("steps %03h = %0d", states[k], lfsr_steps(states[k]));
        $finish;
    end

endmodule
