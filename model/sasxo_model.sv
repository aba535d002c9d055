`timescale 1ns/1fs

// Timed real-number model of the SASXO macro with its crystal. The state is
// the envelope of the motional current, the detector's hold node and the
// steered core current; the small-signal network of the pins gives the
// negative resistance Rn and the zero-reactance frequency at the running
// transconductance. The parameter file is written by benches/model.py at
// one corner from the transistor-level blocks.
module sasxo_model #(
    parameter PARAMETERS = "model/tt.params"
) (
    input  wire  en,
    input  wire  tm_margin,
    input  wire  tm_bypass,
    input  wire  ext_clk,
    input  wire  trim0,
    input  wire  trim1,
    input  wire  trim2,
    output logic clk_out,
    output real  xin_pp
);

    localparam int ROWS = 128;
    localparam real PI = 3.14159265358979;

    // the envelope moves by under 0.5% a step; the detector's update is exact
    // for a first-order step at any time constant
    localparam real STEP_NS = 200.0;

    // the network is solved again once the core current moves by this share
    localparam real RESOLVE_SHARE = 1e-4;

    // crystal and probe frequency of the block figures
    real rm, lm, cm, c0;
    real probe_hz, omega;

    // core pi network against core current, per mode:
    // icore, gm (real, imaginary), g_in, c_in, g_out, c_out, g_fb, c_fb
    real core [0:1][0:ROWS-1][0:8];
    int  core_rows [0:1];

    // load capacitors per trim code, and the rest of the pins' loads:
    // g_in, c_in, g_out, c_out, g_fb, c_fb
    real load [0:7][0:5];
    bit  load_seen [0:7];
    real other [0:5];

    // detector: hold level and its node conductance against amplitude at
    // xin, core current against hold level, capacitance of hold
    real hold_amp [0:ROWS-1], hold_level [0:ROWS-1], hold_conductance [0:ROWS-1];
    int  hold_rows;
    real steer_level [0:ROWS-1], steer_icore [0:ROWS-1];
    int  steer_rows;
    real hold_capacitance;

    real vdd, slicer_min_pp, kick_v;

    // state
    real motional_a;
    real hold;
    real icore;
    real rn_ohm;
    real freq_hz;
    logic sliced;

    // parameter file

    function automatic void expect_fields(input int got, input int wanted, input string key);
        if (got != wanted)
            $fatal(1, "%s: record '%s' has %0d of %0d numbers", PARAMETERS, key, got, wanted);
    endfunction

    task read_parameters;
        int fd, got, mode, code, column;
        string key, rest;
        real value [0:9];
        bit have_crystal, have_probe, have_other, have_detector, have_supply, have_slicer, have_kick;

        fd = $fopen(PARAMETERS, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open the parameter file", PARAMETERS);
        core_rows[0] = 0;
        core_rows[1] = 0;
        hold_rows = 0;
        steer_rows = 0;
        for (code = 0; code < 8; code++)
            load_seen[code] = 0;
        {have_crystal, have_probe, have_other, have_detector, have_supply, have_slicer, have_kick} = 0;

        while (1) begin
            got = $fscanf(fd, "%s", key);
            if (got != 1)
                break;
            if (key.substr(0, 0) == "#") begin
                got = $fgets(rest, fd);
                continue;
            end
            if (key == "crystal") begin
                expect_fields($fscanf(fd, "%f %f %f %f", rm, lm, cm, c0), 4, key);
                have_crystal = 1;
            end else if (key == "probe") begin
                expect_fields($fscanf(fd, "%f", probe_hz), 1, key);
                have_probe = 1;
            end else if (key == "core") begin
                expect_fields($fscanf(fd, "%d %f %f %f %f %f %f %f %f %f", mode, value[0], value[1],
                    value[2], value[3], value[4], value[5], value[6], value[7], value[8]), 10, key);
                if (mode < 0 || mode > 1 || core_rows[mode] >= ROWS)
                    $fatal(1, "%s: core row of mode %0d out of range", PARAMETERS, mode);
                for (column = 0; column < 9; column++)
                    core[mode][core_rows[mode]][column] = value[column];
                core_rows[mode]++;
            end else if (key == "load") begin
                expect_fields($fscanf(fd, "%d %f %f %f %f %f %f", code, value[0], value[1], value[2],
                    value[3], value[4], value[5]), 7, key);
                if (code < 0 || code > 7)
                    $fatal(1, "%s: trim code %0d out of range", PARAMETERS, code);
                for (column = 0; column < 6; column++)
                    load[code][column] = value[column];
                load_seen[code] = 1;
            end else if (key == "other") begin
                expect_fields($fscanf(fd, "%f %f %f %f %f %f", other[0], other[1], other[2],
                    other[3], other[4], other[5]), 6, key);
                have_other = 1;
            end else if (key == "hold") begin
                if (hold_rows >= ROWS)
                    $fatal(1, "%s: too many hold rows", PARAMETERS);
                expect_fields($fscanf(fd, "%f %f %f", hold_amp[hold_rows], hold_level[hold_rows],
                    hold_conductance[hold_rows]), 3, key);
                if (hold_conductance[hold_rows] <= 0)
                    $fatal(1, "%s: hold conductance is not positive", PARAMETERS);
                hold_rows++;
            end else if (key == "steer") begin
                if (steer_rows >= ROWS)
                    $fatal(1, "%s: too many steer rows", PARAMETERS);
                expect_fields($fscanf(fd, "%f %f", steer_level[steer_rows], steer_icore[steer_rows]), 2, key);
                steer_rows++;
            end else if (key == "detector") begin
                expect_fields($fscanf(fd, "%f", hold_capacitance), 1, key);
                have_detector = 1;
            end else if (key == "supply") begin
                expect_fields($fscanf(fd, "%f", vdd), 1, key);
                have_supply = 1;
            end else if (key == "slicer") begin
                expect_fields($fscanf(fd, "%f", slicer_min_pp), 1, key);
                have_slicer = 1;
            end else if (key == "kick") begin
                expect_fields($fscanf(fd, "%f", kick_v), 1, key);
                have_kick = 1;
            end else begin
                $fatal(1, "%s: unknown record '%s'", PARAMETERS, key);
            end
        end
        $fclose(fd);

        if (!(have_crystal && have_probe && have_other && have_detector && have_supply && have_slicer && have_kick))
            $fatal(1, "%s: a crystal, probe, other, detector, supply, slicer or kick record is missing", PARAMETERS);
        for (code = 0; code < 8; code++)
            if (!load_seen[code])
                $fatal(1, "%s: no load record for trim code %0d", PARAMETERS, code);
        for (mode = 0; mode < 2; mode++)
            if (core_rows[mode] < 2)
                $fatal(1, "%s: core table of mode %0d has under two rows", PARAMETERS, mode);
        if (hold_rows < 2 || steer_rows < 2)
            $fatal(1, "%s: hold or steer table has under two rows", PARAMETERS);
        for (code = 1; code < hold_rows; code++)
            if (hold_amp[code] <= hold_amp[code - 1])
                $fatal(1, "%s: hold table not in rising amplitude", PARAMETERS);
        for (code = 1; code < steer_rows; code++)
            if (steer_level[code] <= steer_level[code - 1])
                $fatal(1, "%s: steer table not in rising level", PARAMETERS);
        for (mode = 0; mode < 2; mode++)
            for (code = 1; code < core_rows[mode]; code++)
                if (core[mode][code][0] <= core[mode][code - 1][0])
                    $fatal(1, "%s: core table of mode %0d not in rising current", PARAMETERS, mode);
        if (rm <= 0 || lm <= 0 || cm <= 0 || probe_hz <= 0 || hold_capacitance <= 0)
            $fatal(1, "%s: a crystal, probe or detector value is not positive", PARAMETERS);
        omega = 2 * PI * probe_hz;
    endtask

    // tables, linear between rows and held at the ends

    function automatic real core_figure(input int mode, input int column, input real current);
        int row;
        real share;
        if (current <= core[mode][0][0])
            return core[mode][0][column];
        for (row = 1; row < core_rows[mode]; row++)
            if (current <= core[mode][row][0]) begin
                share = (current - core[mode][row - 1][0]) / (core[mode][row][0] - core[mode][row - 1][0]);
                return core[mode][row - 1][column] + share * (core[mode][row][column] - core[mode][row - 1][column]);
            end
        return core[mode][core_rows[mode] - 1][column];
    endfunction

    function automatic real hold_figure(input bit conductance, input real amp_pp);
        int row;
        real share;
        if (amp_pp <= hold_amp[0])
            return conductance ? hold_conductance[0] : hold_level[0];
        for (row = 1; row < hold_rows; row++)
            if (amp_pp <= hold_amp[row]) begin
                share = (amp_pp - hold_amp[row - 1]) / (hold_amp[row] - hold_amp[row - 1]);
                if (conductance)
                    return hold_conductance[row - 1] + share * (hold_conductance[row] - hold_conductance[row - 1]);
                return hold_level[row - 1] + share * (hold_level[row] - hold_level[row - 1]);
            end
        return conductance ? hold_conductance[hold_rows - 1] : hold_level[hold_rows - 1];
    endfunction

    function automatic real hold_target(input real amp_pp);
        return hold_figure(1'b0, amp_pp);
    endfunction

    // the detector's time constant, hold capacitance over the node's conductance
    function automatic real decay_time(input real amp_pp);
        return hold_capacitance / hold_figure(1'b1, amp_pp);
    endfunction

    function automatic real steered(input real level);
        int row;
        if (level <= steer_level[0])
            return steer_icore[0];
        for (row = 1; row < steer_rows; row++)
            if (level <= steer_level[row])
                return steer_icore[row - 1] + (level - steer_level[row - 1]) / (steer_level[row] - steer_level[row - 1])
                    * (steer_icore[row] - steer_icore[row - 1]);
        return steer_icore[steer_rows - 1];
    endfunction

    // network seen by the motional branch

    // Y1 and Y2 from each pin to ground, Y0 across the pins (C0 included), gm
    // from xin into xout: Z = (Y1 + Y2 + gm) / (Y1 Y2 + Y0 (Y1 + Y2 + gm)),
    // and the voltage at xin is I Y2 / (Y1 Y2 + Y0 (Y1 + Y2 + gm)). Returns
    // the real part of Z and leaves its reactance and the xin gain beside it.
    real network_reactance, network_xin_gain;

    function automatic real network(input int code, input int mode, input real current, input bit active);
        real gm_re, gm_im, y1_re, y1_im, y2_re, y2_im, y0_re, y0_im;
        real sum_re, sum_im, det_re, det_im, norm;
        gm_re = active ? core_figure(mode, 1, current) : 0.0;
        gm_im = active ? core_figure(mode, 2, current) : 0.0;
        y1_re = core_figure(mode, 3, current) + load[code][0] + other[0];
        y1_im = omega * (core_figure(mode, 4, current) + load[code][1] + other[1]);
        y2_re = core_figure(mode, 5, current) + load[code][2] + other[2];
        y2_im = omega * (core_figure(mode, 6, current) + load[code][3] + other[3]);
        y0_re = core_figure(mode, 7, current) + load[code][4] + other[4];
        y0_im = omega * (core_figure(mode, 8, current) + load[code][5] + other[5] + c0);

        sum_re = y1_re + y2_re + gm_re;
        sum_im = y1_im + y2_im + gm_im;
        det_re = y1_re * y2_re - y1_im * y2_im + y0_re * sum_re - y0_im * sum_im;
        det_im = y1_re * y2_im + y1_im * y2_re + y0_re * sum_im + y0_im * sum_re;
        norm = det_re * det_re + det_im * det_im;
        network_reactance = (sum_im * det_re - sum_re * det_im) / norm;
        network_xin_gain = $sqrt((y2_re * y2_re + y2_im * y2_im) / norm);
        return (sum_re * det_re + sum_im * det_im) / norm;
    endfunction

    function automatic real negres(input int code, input int mode, input real current);
        return -network(code, mode, current, 1'b1);
    endfunction

    // zero reactance of the motional branch in series with the network:
    // w Lm - 1 / (w Cm) + X = 0
    function automatic real zero_reactance_hz(input real reactance);
        return (-reactance + $sqrt(reactance * reactance + 4 * lm / cm)) / (2 * lm) / (2 * PI);
    endfunction

    function automatic real frequency(input int code, input int mode, input real current);
        real z_re;
        z_re = network(code, mode, current, 1'b1);
        return zero_reactance_hz(network_reactance);
    endfunction

    function automatic real rest_current;
        return steered(hold_target(0.0));
    endfunction

    // envelope, detector and core current

    int code;
    int mode;
    real sigma, target, step_s;
    int solved_code, solved_mode;
    bit solved_active;
    real solved_icore;
    real solved_gain;

    initial begin
        read_parameters();
        motional_a = 0.0;
        hold = vdd;
        icore = 0.0;
        xin_pp = 0.0;
        rn_ohm = 0.0;
        freq_hz = probe_hz;
        step_s = STEP_NS * 1e-9;
        solved_code = -1;

        forever begin
            code = {trim2, trim1, trim0};
            mode = tm_margin ? 1 : 0;
            if (en === 1'b1) begin
                // a restart from rest begins at the kick's motional current
                if (motional_a < kick_v * omega * cm)
                    motional_a = kick_v * omega * cm;
                target = hold_target(xin_pp);
                hold = hold + (target - hold) * (1.0 - $exp(-step_s / decay_time(xin_pp)));
                icore = steered(hold);
            end else begin
                // disabled, hold is parked at vdd and no current flows
                hold = vdd;
                icore = 0.0;
            end

            if (code != solved_code || mode != solved_mode || (en === 1'b1) != solved_active
                    || icore - solved_icore > RESOLVE_SHARE * solved_icore
                    || solved_icore - icore > RESOLVE_SHARE * solved_icore) begin
                rn_ohm = -network(code, mode, icore, en === 1'b1);
                freq_hz = zero_reactance_hz(network_reactance);
                solved_gain = network_xin_gain;
                solved_code = code;
                solved_mode = mode;
                solved_active = en === 1'b1;
                solved_icore = icore;
            end
            sigma = (rn_ohm - rm) / (2 * lm);
            motional_a = motional_a * $exp(sigma * step_s);
            xin_pp = 2 * motional_a * solved_gain;
            #(STEP_NS);
        end
    end

    // slicer
    initial begin
        sliced = 1'b0;
        forever begin
            if (en === 1'b1 && xin_pp > slicer_min_pp) begin
                sliced = ~sliced;
                #(0.5e9 / freq_hz);
            end else begin
                sliced = 1'b0;
                #(STEP_NS);
            end
        end
    end

    assign clk_out = tm_bypass ? ext_clk : sliced;

endmodule
