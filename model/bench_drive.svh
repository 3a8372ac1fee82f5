// ============================================================================
// bench_drive.svh -- supply ramp, clock and samples of the model benches
// ============================================================================
// Included in a bench module after it declares supply, ramp, stop and sample
// with their defaults, and vdd, clk, path, file, vrail, vpump and flag, the
// fourth column of the samples.

    // ------------------------------------------------------------ common settings
    initial begin
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("ramp=%f", ramp));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("sample=%f", sample));
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "%m: +out=FILE not given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "%m: cannot write %s", path);
    end

    // ------------------------------------------------------------ supply ramp
    initial begin
        vdd = 0.0;
        #0.001;
        while ($realtime * 1e-9 < ramp) begin
            vdd = supply * $realtime * 1e-9 / ramp;
            #1;
        end
        vdd = supply;
    end

    // ------------------------------------------------------------ 25 MHz clock, first edge at 10 ns
    initial begin
        clk = 1'b0;
        #10.5;
        forever begin
            clk = 1'b1;
            #20;
            clk = 1'b0;
            #20;
        end
    end

    // ------------------------------------------------------------ samples
    initial begin
        #0.002;
        while ($realtime * 1e-9 < stop) begin
            $fdisplay(file, "%.4e %.6f %.6f %0d", $realtime * 1e-9, vrail, vpump, flag);
            #(sample * 1e9);
        end
        $fclose(file);
        $finish;
    end
