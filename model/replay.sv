// the model's first integrator stepped on a recorded input and recorded decisions
//
// Each line of +record holds u (the sampled input from VCM, volts) and y (+1 where VREFP was taken, -1 for VREFN).
// +out receives v1 from VCM before the first step and after each step. The effective input offset of the
// integrator, +offset_v, is added to every input sample.
`timescale 1ns / 1ps
module replay;

    sc_integrator first ();

    real vref_v = 0.75;
    real cs1 = 1.0e-12, ci1 = 4.0e-12, cx1 = 0.0;
    real gain1_db = 600.0, ugf1_hz = 1.0e30, slew1_v_per_us = 1.0e30, settle_ns = 175.0;
    real offset_v = 0.0, v1_start = 0.0;
    string record_path = "record.txt", out_path = "replay.txt";

    real u, y;
    integer record, out, fields, steps;

    initial begin
        void'($value$plusargs("vref_v=%f", vref_v));
        void'($value$plusargs("cs1=%f", cs1));
        void'($value$plusargs("ci1=%f", ci1));
        void'($value$plusargs("cx1=%f", cx1));
        void'($value$plusargs("gain1_db=%f", gain1_db));
        void'($value$plusargs("ugf1_hz=%f", ugf1_hz));
        void'($value$plusargs("slew1_v_per_us=%f", slew1_v_per_us));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("offset_v=%f", offset_v));
        void'($value$plusargs("v1_start=%f", v1_start));
        void'($value$plusargs("record=%s", record_path));
        void'($value$plusargs("out=%s", out_path));

        first.configure(cs1, cs1, cs1, cx1, ci1, gain1_db, ugf1_hz, slew1_v_per_us, settle_ns);
        first.v = v1_start;

        record = $fopen(record_path, "r");
        out = $fopen(out_path, "w");
        if (record == 0 || out == 0) $fatal(1, "can't open %s or %s", record_path, out_path);
        $fwrite(out, "%.9e\n", first.v);
        steps = 0;
        while (!$feof(record)) begin
            fields = $fscanf(record, "%f %f\n", u, y);
            if (fields != 2) $fatal(1, "line %0d of %s is not 'u y'", steps + 1, record_path);
            if (y != 1.0 && y != -1.0) $fatal(1, "line %0d of %s: y is %g", steps + 1, record_path, y);
            first.step(u + offset_v, y * vref_v);
            $fwrite(out, "%.9e\n", first.v);
            steps++;
        end
        $fclose(record);
        $fclose(out);
        $display("replay_steps = %0d", steps);
        $finish;
    end

endmodule
