`timescale 1ns / 1ps

// $realtime inside an expression comes out of verilator as whole time units, so it
// is always read into a variable first
//
// stimulus from plusargs:
//   +points=FILE   lines "time_ns iin_a gain_code offset_code", each applied at its time
//   +sine=AMPLITUDE_A +bin=M +samples=N +settle=CYCLES   coherent sine, codes from +gain +offset
// +out=FILE gets "time clk iout" every +write_ns until +stop_ns (or the sine's end)
module khold_tb;
    localparam real PERIOD_NS = 50.0;

    real iin = 0.0;
    real iout;
    logic clk = 1'b1;
    logic [5:0] gain = 6'd32;
    logic [5:0] offset = 6'd32;

    // parameters of one corner, fitted from its block runs
    khold #(
`include "khold_fit.svh"
    ) model (.iin(iin), .iout(iout), .clk(clk), .gain(gain), .offset(offset));

    // high tracks, falling edge at 25 ns samples
    always #(PERIOD_NS / 2.0) clk = !clk;

    string points_path, out_path;
    real write_ns = 0.1, stop_ns = 0.0;
    real amplitude = 0.0;
    int bin = 0, samples = 0, settle = 8;
    int code;

    initial begin
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
        void'($value$plusargs("write_ns=%f", write_ns));
        if ($value$plusargs("gain=%d", code)) gain = code[5:0];
        if ($value$plusargs("offset=%d", code)) offset = code[5:0];
        if ($value$plusargs("points=%s", points_path)) begin
            if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "+points needs +stop_ns");
        end else if ($value$plusargs("sine=%f", amplitude)) begin
            if (!$value$plusargs("bin=%d", bin) || !$value$plusargs("samples=%d", samples))
                $fatal(1, "+sine needs +bin and +samples");
            void'($value$plusargs("settle=%d", settle));
            stop_ns = PERIOD_NS * (settle + samples + 1);
        end else begin
            $fatal(1, "no stimulus: give +points=FILE or +sine=AMPLITUDE");
        end
    end

    // points
    initial begin : apply_points
        int file, count;
        real at, current, now;
        int gain_code, offset_code;
        #0;
        if (points_path != "") begin
            file = $fopen(points_path, "r");
            if (file == 0) $fatal(1, "cannot read %s", points_path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f %f %d %d\n", at, current, gain_code, offset_code);
                if (count == 4) begin
                    now = $realtime;
                    if (at > now) #(at - now);
                    iin = current;
                    gain = gain_code[5:0];
                    offset = offset_code[5:0];
                end else if (count > 0 || !$feof(file)) begin
                    $fatal(1, "%s: a line is not \"time_ns iin_a gain_code offset_code\"", points_path);
                end
            end
            $fclose(file);
        end
    end

    // sine, updated each write step
    initial begin : apply_sine
        real frequency, now;
        #0;
        if (samples > 0) begin
            frequency = real'(bin) / (real'(samples) * PERIOD_NS * 1e-9);
            forever begin
                now = $realtime;
                iin = amplitude * $sin(2.0 * 3.141592653589793 * frequency * now * 1e-9);
                #(write_ns);
            end
        end
    end

    // record
    initial begin : record
        int file;
        real now;
        #0;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", out_path);
        $fwrite(file, "time clk iout\n");
        #(write_ns / 2.0);
        now = $realtime;
        while (now < stop_ns) begin
            $fwrite(file, "%.6e %0d %.9e\n", now * 1e-9, clk, iout);
            #(write_ns);
            now = $realtime;
        end
        $fclose(file);
        $finish;
    end
endmodule
