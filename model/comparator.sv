// clocked comparator with its input offset, deciding on v2 at the start of phase 1
module comparator;

    real offset = 0.0;

    function automatic real decide(input real v);
        return v + offset >= 0.0 ? 1.0 : -1.0;
    endfunction

endmodule
