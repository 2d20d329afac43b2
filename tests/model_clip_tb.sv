`timescale 1ns / 1ps

module model_clip_tb;

    logic clk = 0;
    logic en = 0;
    logic preset = 1;
    logic arm = 0;
    logic clip;
    real injection;
    real signal = 0.0;
    real offset;
    string steps, path;
    int file, cycles;

    az_opamp_model amplifier (.clk, .en, .preset, .injection, .signal, .arm, .offset, .clip);

    // the sequence of the channel benches: clock from 10 us, preset until the rising edge at 90 us, en at 110 us
    always begin
        #10us clk = 1;
        #10us clk = 0;
    end

    // steps of the bridge signal and of arm, one "TIME_US SIGNAL_V ARM" line each
    initial begin
        int input_file, count;
        real at, level;
        int armed;
        if (!$value$plusargs("steps=%s", steps))
            $fatal(1, "model_clip_tb: no +steps=PATH");
        input_file = $fopen(steps, "r");
        if (input_file == 0)
            $fatal(1, "model_clip_tb: cannot open %s", steps);
        while (!$feof(input_file)) begin
            count = $fscanf(input_file, "%f %f %d\n", at, level, armed);
            if (count != 3 || (armed !== 0 && armed !== 1))
                $fatal(1, "model_clip_tb: %s has a line that is not 'time signal arm'", steps);
            if (at * 1000.0 < $realtime)
                $fatal(1, "model_clip_tb: %s goes back in time at %g us", steps, at);
            #(at * 1000.0 - $realtime);
            signal = level;
            arm = armed != 0;
        end
        $fclose(input_file);
    end

    always @(clip)
        if ($realtime > 0.0)
            $fdisplay(file, "clip %0d at %.4f", clip, $realtime / 1000.0);

    always @(amplifier.frozen)
        if ($realtime > 0.0)
            $fdisplay(file, "frozen %0d at %.4f", amplifier.frozen, $realtime / 1000.0);

    always @(amplifier.unwind)
        if ($realtime > 0.0)
            $fdisplay(file, "unwind %0d at %.4f", amplifier.unwind, $realtime / 1000.0);

    initial begin
        if (!$value$plusargs("injection=%f", injection))
            $fatal(1, "model_clip_tb: no +injection=VOLTS");
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "model_clip_tb: no +cycles=COUNT");
        if (!$value$plusargs("trajectory=%s", path))
            $fatal(1, "model_clip_tb: no +trajectory=PATH");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_clip_tb: cannot write %s", path);

        #90.002us preset = 0;
        #20us en = 1;

        // each cycle's error and holds as the model closes it, 100 ns after the rising edge, and whether the
        // middle of its phase B was frozen and unwinding
        for (int k = 1; k <= cycles; k++) begin
            logic frozen, unwind;
            @(negedge clk);
            #5us;
            frozen = amplifier.frozen;
            unwind = amplifier.unwind;
            @(posedge clk);
            #200ns $fdisplay(file, "cycle %0d %.9e %.9e %.9e %0d %0d", k, offset, amplifier.vcm, amplifier.vcn,
                             frozen, unwind);
        end
        $fclose(file);
        $finish;
    end

endmodule
