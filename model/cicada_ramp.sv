`timescale 1ns/1ps

// Real-number model of the ramp generator:
//   f = I / (4 C V_swing) * (1 + s_vdd (VDD - vdd0))
//   I = K I_REF,  I_REF = g_vi M C_u V_REF F_REF,  C = (N + E) C_arr,  V_swing = r_swing V_SW
// Every parameter comes from a file written by the model bench (+params=PATH).
module cicada_ramp (
    input  real        VDD,
    input  real        VSS,
    input  logic       EN,
    input  logic       CLK_REF,
    input  logic [6:0] CODE,
    input  real        V_REF,
    input  real        V_SW,
    input  real        V_CM,
    output real        TRI_P,
    output real        TRI_N,
    output logic       SQ
);
    localparam int M_UNITS = 8;
    localparam int N_MIN = 16;
    localparam int NPARAMS = 10;

    real k_mirror, g_vi, c_u, c_arr, e_units, r_swing, s_vdd, vdd0, v_base, t_first;
    real step_ns;

    real f_ref, t_clk, t_en, v, t_last;
    logic rising, running;

    string path, line, name, rest;
    real value;

    // kept static: Icarus mis-compares strings inside automatic tasks
    function int slot(input string key);
        slot = -1;
        if (key == "k_mirror") slot = 0;
        if (key == "g_vi") slot = 1;
        if (key == "c_u") slot = 2;
        if (key == "c_arr") slot = 3;
        if (key == "e_units") slot = 4;
        if (key == "r_swing") slot = 5;
        if (key == "s_vdd") slot = 6;
        if (key == "vdd0") slot = 7;
        if (key == "v_base") slot = 8;
        if (key == "t_first") slot = 9;
    endfunction

    task load_params;
        int fd, n;
        bit [NPARAMS-1:0] got;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "cicada_ramp model: no +params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cicada_ramp model: cannot open %s", path);
        got = '0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            rest = "";
            n = $sscanf(line, "%s = %f %s", name, value, rest);
            if (n != 2)
                $fatal(1, "cicada_ramp model: %s: unparsed line %s", path, line);
            n = slot(name);
            if (n < 0)
                $fatal(1, "cicada_ramp model: %s: unknown parameter %s", path, name);
            if (got[n])
                $fatal(1, "cicada_ramp model: %s: %s given twice", path, name);
            got[n] = 1;
            case (n)
                0: k_mirror = value;
                1: g_vi = value;
                2: c_u = value;
                3: c_arr = value;
                4: e_units = value;
                5: r_swing = value;
                6: s_vdd = value;
                7: vdd0 = value;
                8: v_base = value;
                9: t_first = value;
            endcase
        end
        $fclose(fd);
        if (got != '1)
            $fatal(1, "cicada_ramp model: %s: missing parameters (mask %b, k_mirror is the lowest bit)", path, got);
        if (k_mirror <= 0 || g_vi <= 0 || c_u <= 0 || c_arr <= 0 || r_swing <= 0 || t_first < 0)
            $fatal(1, "cicada_ramp model: %s: a ratio, capacitance or time is not positive", path);
        if (e_units <= -N_MIN)
            $fatal(1, "cicada_ramp model: %s: e_units %g leaves no capacitance at code 16", path, e_units);
        if (!$value$plusargs("step_ns=%f", step_ns))
            step_ns = 5.0;
        if (step_ns <= 0)
            $fatal(1, "cicada_ramp model: step_ns must be positive");
    endtask

    function automatic real code_units();
        if ($isunknown(CODE))
            return 0.0;
        return (CODE < N_MIN) ? N_MIN : CODE;
    endfunction

    // codes below 16 act as 16; an unknown code or supply stops the ramp
    function automatic real frequency();
        real n, i_ref, i, c, v_swing;
        n = code_units();
        if (n == 0.0 || f_ref <= 0.0 || V_REF <= 0.0 || V_SW <= 0.0)
            return 0.0;
        i_ref = g_vi * M_UNITS * c_u * V_REF * f_ref;
        i = k_mirror * i_ref;
        c = (n + e_units) * c_arr;
        v_swing = r_swing * V_SW;
        return i / (4.0 * c * v_swing) * (1.0 + s_vdd * (VDD - vdd0));
    endfunction

    // f_ref from the last CLK_REF period; a clock idle for two periods stops the SC resistor
    always @(posedge CLK_REF) begin
        if (t_clk >= 0)
            f_ref = 1e9 / ($realtime - t_clk);
        t_clk = $realtime;
    end

    always @(posedge EN) t_en = $realtime;

    function automatic real swing();
        return r_swing * V_SW;
    endfunction

    task automatic drive;
        real s;
        s = swing();
        if (!running) begin
            TRI_P = EN ? v_base : VSS;
            TRI_N = EN ? v_base : VSS;
        end else if (rising) begin
            TRI_N = v_base;
            TRI_P = v_base + v;
        end else begin
            TRI_P = v_base;
            TRI_N = v_base - v;
        end
        SQ = running && rising;
    endtask

    initial begin
        real f, s, slope, dt, to_turn, start, excess;
        load_params();
        f_ref = 0.0;
        t_clk = -1.0;
        t_en = 0.0;
        running = 0;
        rising = 1;
        v = 0.0;
        forever begin
            if (t_clk >= 0 && $realtime - t_clk > 2e9 / f_ref)
                f_ref = 0.0;
            f = frequency();
            s = swing();
            if (!EN) begin
                running = 0;
                rising = 1;
                v = 0.0;
            end else if (!running && f > 0.0) begin
                // the first full cycle ends t_first after enable
                start = t_en + t_first * 1e9 - 1e9 / f;
                if ($realtime >= start) begin
                    running = 1;
                    rising = 1;
                    v = -s;
                end
            end
            dt = step_ns;
            slope = running ? 4.0 * f * s * 1e-9 : 0.0;
            if (slope > 0.0) begin
                to_turn = rising ? (s - v) / slope : (v + s) / slope;
                if (to_turn < dt)
                    dt = (to_turn > 1e-3) ? to_turn : 1e-3;
            end
            drive();
            t_last = $realtime;
            #(dt);
            if (running) begin
                v += (rising ? 1.0 : -1.0) * slope * ($realtime - t_last);
                // a turn reflects the overshoot, so the mean period stays exact
                if (rising && v >= s) begin
                    excess = v - s;
                    v = s - excess;
                    rising = 0;
                end else if (!rising && v <= -s) begin
                    excess = -s - v;
                    v = -s + excess;
                    rising = 1;
                end
            end
        end
    end
endmodule
