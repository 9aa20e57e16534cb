`timescale 1ns/1ps

// Sweeps of the model: +mode=codes, supply or ripple; +out=FILE gets one line a point.
//   codes:  "code N f_hz"              every code from +first to +last at the parameters' supply
//   supply: "vdd V f_hz"               code 32, VDD from 1.62 to 1.98 V in 10 mV steps
//   ripple: "ripple F_HZ dev_pct"      code 32, 100 mVpp sine on VDD, largest period deviation
//                                      against the clean period over +periods periods and one ripple cycle
module sweep_tb;
    real vdd, vss, vref, vsw, vcm, tri_p, tri_n;
    real vdd_dc, ripple_hz, ripple_vpp;
    logic en, clk_ref, sq;
    logic [6:0] code;
    string mode, out;
    int fd, first, last, periods;
    real ripple_list[] = '{1e4, 3e4, 1e5, 3e5, 1e6, 2e6, 3e6, 5e6, 1e7, 2e7};

    cicada_ramp dut (
        .VDD(vdd), .VSS(vss), .EN(en), .CLK_REF(clk_ref), .CODE(code),
        .V_REF(vref), .V_SW(vsw), .V_CM(vcm), .TRI_P(tri_p), .TRI_N(tri_n), .SQ(sq)
    );

    initial clk_ref = 0;
    always #156.25 clk_ref = ~clk_ref;

    // vdd follows the ripple in 1 ns steps
    always #1 vdd = vdd_dc + ((ripple_hz > 0) ? ripple_vpp / 2 * $sin(6.283185307179586 * ripple_hz * $realtime * 1e-9) : 0.0);

    // largest deviation of a period from the clean one, in percent
    task automatic worst_deviation(input int skip, input int n, input real clean_hz, output real worst);
        real t0, dev;
        repeat (skip) @(posedge sq);
        t0 = $realtime;
        worst = 0;
        repeat (n) begin
            @(posedge sq);
            dev = 100.0 * ($realtime - t0) * 1e-9 * clean_hz - 100.0;
            if (dev < 0)
                dev = -dev;
            if (dev > worst)
                worst = dev;
            t0 = $realtime;
        end
    endtask

    task automatic mean_frequency(input int skip, input int n, output real f);
        real t0;
        repeat (skip) @(posedge sq);
        t0 = $realtime;
        repeat (n) @(posedge sq);
        f = n * 1e9 / ($realtime - t0);
    endtask

    // a stalled ramp must fail, not hang
    initial begin
        #5e7;
        $fatal(1, "sweep_tb: no result within 50 ms of simulated time");
    end

    initial begin
        real f, clean, dev;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "sweep_tb: no +mode=codes|supply|ripple");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "sweep_tb: no +out=FILE");
        if (!$value$plusargs("vdd=%f", vdd_dc)) vdd_dc = 1.8;
        if (!$value$plusargs("first=%d", first)) first = 16;
        if (!$value$plusargs("last=%d", last)) last = 64;
        if (!$value$plusargs("periods=%d", periods)) periods = 20;
        if (first < 0 || last > 127 || first > last) $fatal(1, "sweep_tb: codes %0d to %0d out of 0 to 127", first, last);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "sweep_tb: cannot write %s", out);
        vss = 0.0;
        vref = 0.3;
        vsw = 0.3;
        vcm = 0.9;
        ripple_hz = 0;
        ripple_vpp = 0;
        vdd = vdd_dc;
        code = 7'd32;
        en = 0;
        #200 en = 1;
        if (mode == "codes") begin
            for (int n = first; n <= last; n++) begin
                code = n[6:0];
                mean_frequency(2, periods, f);
                $fdisplay(fd, "code %0d %.9e", n, f);
            end
        end else if (mode == "supply") begin
            for (int k = 0; k <= 36; k++) begin
                vdd_dc = 1.62 + 0.01 * k;
                mean_frequency(2, periods, f);
                $fdisplay(fd, "vdd %.3f %.9e", vdd_dc, f);
            end
        end else if (mode == "ripple") begin
            mean_frequency(2, periods, clean);
            ripple_vpp = 0.1;
            foreach (ripple_list[k]) begin
                ripple_hz = ripple_list[k];
                worst_deviation(2, periods + int'(clean / ripple_hz), clean, dev);
                $fdisplay(fd, "ripple %.6e %.6e", ripple_hz, dev);
            end
        end else
            $fatal(1, "sweep_tb: unknown mode %s", mode);
        $fclose(fd);
        $finish;
    end
endmodule
