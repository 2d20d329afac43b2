`timescale 1ns / 1ps

module convergence_tb;

    logic clk = 0;
    logic en = 0;
    logic preset = 1;
    real injection;
    real signal = 0.0;
    logic arm = 1'b0;
    real offset;
    logic clip;
    string path;
    int file, cycles;

    az_opamp_model amplifier (.clk, .en, .preset, .injection, .signal, .arm, .offset, .clip);

    // the sequence of the channel benches: clock from 10 us, preset until the rising edge at 90 us, en at 110 us
    always begin
        #10us clk = 1;
        #10us clk = 0;
    end

    initial begin
        if (!$value$plusargs("injection=%f", injection))
            $fatal(1, "convergence_tb: no +injection=VOLTS");
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "convergence_tb: no +cycles=COUNT");
        if (!$value$plusargs("trajectory=%s", path))
            $fatal(1, "convergence_tb: no +trajectory=PATH");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "convergence_tb: cannot write %s", path);

        #90.002us preset = 0;
        #20us en = 1;

        // the model closes each period 100 ns after its rising edge
        for (int k = 1; k <= cycles; k++) begin
            @(posedge clk);
            #200ns $fdisplay(file, "cycle %0d %.9e", k, offset);
        end
        $fclose(file);
        $finish;
    end

endmodule
