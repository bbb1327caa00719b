// Replays a transistor run through the model one cycle at a time. Each line
// of the trajectory holds a cycle's input, decision, chopper state and the
// states before it; the model's next states are written beside the states
// that the transistors reached.

module replay_tb;

    real v1, v2, vin, decision, next1, next2, decided;
    logic crossed = 1'b0;
    logic flipped = 1'b0;
    logic chopping = 1'b0;
    int code = 0;

    ragsum_integrators loop (
        .v1(v1), .v2(v2), .vin(vin), .decision(decision),
        .chopping(chopping), .crossed(crossed), .flipped(flipped), .code(code),
        .n1(0.0), .n2(0.0),
        .next1(next1), .next2(next2), .decided(decided)
    );

    string trajectory = "trajectory.txt";
    string record = "replay.txt";
    string line;
    int in, out, fields, chopped, cycles;
    logic previous;

    initial begin
        void'($value$plusargs("trajectory=%s", trajectory));
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("code=%d", code));
        in = $fopen(trajectory, "r");
        if (in == 0) $fatal(1, "cannot open %s", trajectory);
        out = $fopen(record, "w");
        if (out == 0) $fatal(1, "cannot open %s", record);
        $fwrite(out, "# cycle next1 next2\n");
        previous = 1'b0;
        cycles = 0;
        while ($fgets(line, in) != 0) begin
            if (line.len() > 0 && line.substr(0, 0) != "#") begin
                fields = $sscanf(line, "%f %f %d %f %f", vin, decision, chopped, v1, v2);
                if (fields != 5) $fatal(1, "%s: cycle %0d: expected five fields", trajectory, cycles);
                if (chopped < -1 || chopped > 1) $fatal(1, "%s: cycle %0d: chopper state %0d", trajectory, cycles,
                                                        chopped);
                chopping = (chopped != 0);
                crossed = (chopped < 0);
                flipped = (crossed != previous);
                previous = crossed;
                #1;
                $fwrite(out, "%0d %0.12e %0.12e\n", cycles, next1, next2);
                cycles++;
            end
        end
        $fclose(in);
        $fclose(out);
        if (cycles == 0) $fatal(1, "%s: no cycles", trajectory);
        $finish;
    end

endmodule
