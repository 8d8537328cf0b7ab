// steps from the seed to a state, or -1 for a state off the sequence
function automatic int lfsr_steps(logic [8:0] state);
    logic [8:0] current = 9'h1ff;
    for (int steps = 0; steps < 511; steps++) begin
        if (current == state)
            return steps;
        current = {current[7:0], current[8] ^ current[4]};
    end
    return -1;
endfunction
