module huitone_count_cosim (
    input  logic [2:0] inputs,
    output logic [1:0] outputs
);

    // vlnggen may reorder separate ports, and d_cosim maps the node list of
    // one vector from its most significant bit down
    huitone_count count (
        .tclk   (inputs[2]),
        .tm     (inputs[1]),
        .divclk (inputs[0]),
        .tdo    (outputs[1]),
        .tvalid (outputs[0])
    );

endmodule
