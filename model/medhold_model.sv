`timescale 1ns / 1ps

module medhold_model (
    input  logic clk,
    input  real  vin,
    input  logic gate,
    input  logic reset,
    output real  vout,
    output real  hold,
    output logic pk,
    output logic stop
);

    // integration steps per clock period
    localparam int STEPS = 50;
    localparam int MAX_ENTRIES = 256;
    localparam int MAX_POINTS = 32;

    string entry_name [MAX_ENTRIES];
    real   entry_value[MAX_ENTRIES];
    int    entries = 0;

    // tables: the gate's transconductance and offset, leakage and the buffer's offset against a level
    localparam int GM = 0, VOS = 1, LEAK = 2, BUF = 3, TABLES = 4;

    real vdd;
    int  points[TABLES];
    real table_x[TABLES][MAX_POINTS], table_y[TABLES][MAX_POINTS];
    int  mirror_points;
    real mirror_in[MAX_POINTS], mirror_out[MAX_POINTS];
    real gate_imax, ik, ch, buf_tau;
    real cmp_rise_a, cmp_rise_delay, cmp_stop_a, cmp_stop_delay;
    real latch_delay, ka_step_v;

    // state
    real i_gate, i_hold;
    logic ka, rise, arm, reset_last;
    real rise_since, stop_since, set_since;
    real last_edge;
    logic loaded = 1'b0;

    // parameter file

    task automatic read_file(input string path);
        int fd, code;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "medhold_model: cannot open parameter file '%s'", path);
        while (!$feof(fd)) begin
            line = "";
            code = $fgets(line, fd);
            if (code == 0 || line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            code = $sscanf(line, "%s %f", name, value);
            if (code != 2)
                $fatal(1, "medhold_model: unreadable line '%s' in %s", line, path);
            if (entries == MAX_ENTRIES)
                $fatal(1, "medhold_model: more than %0d entries in %s", MAX_ENTRIES, path);
            entry_name[entries] = name;
            entry_value[entries] = value;
            entries++;
        end
        $fclose(fd);
    endtask

    function automatic real lookup(input string name);
        for (int n = 0; n < entries; n++)
            if (entry_name[n] == name)
                return entry_value[n];
        $fatal(1, "medhold_model: parameter %s is missing", name);
        return 0.0;
    endfunction

    function automatic int count(input string name);
        real value = lookup(name);
        if (value < 2 || value > MAX_POINTS || value != $floor(value))
            $fatal(1, "medhold_model: %s = %g is not a point count from 2 to %0d", name, value, MAX_POINTS);
        return $rtoi(value);
    endfunction

    function automatic real point(input string group, input string field, input int index);
        return lookup($sformatf("%s_%s_%0d", group, field, index));
    endfunction

    task automatic load;
        string path;
        if (!$value$plusargs("medhold_params=%s", path))
            $fatal(1, "medhold_model: no +medhold_params=FILE");
        read_file(path);

        vdd = lookup("vdd");
        points[GM] = count("gate_points");
        points[VOS] = points[GM];
        for (int n = 0; n < points[GM]; n++) begin
            table_x[GM][n] = point("gate", "vin", n);
            table_x[VOS][n] = table_x[GM][n];
            table_y[GM][n] = point("gate", "gm", n);
            table_y[VOS][n] = point("gate", "vos", n);
        end
        gate_imax = lookup("gate_imax");

        mirror_points = count("mirror_points");
        for (int n = 0; n < mirror_points; n++) begin
            mirror_in[n] = point("mirror", "in", n);
            mirror_out[n] = point("mirror", "out", n);
            if (mirror_in[n] <= 0 || mirror_out[n] <= 0)
                $fatal(1, "medhold_model: mirror point %0d is not positive", n);
        end
        ik = lookup("ik");
        ch = lookup("ch");

        points[LEAK] = count("leak_points");
        for (int n = 0; n < points[LEAK]; n++) begin
            table_x[LEAK][n] = point("leak", "v", n);
            table_y[LEAK][n] = point("leak", "a", n);
        end

        points[BUF] = count("buf_points");
        for (int n = 0; n < points[BUF]; n++) begin
            table_x[BUF][n] = point("buf", "vin", n);
            table_y[BUF][n] = point("buf", "vos", n);
        end

        for (int t = 0; t < TABLES; t++)
            for (int n = 1; n < points[t]; n++)
                if (table_x[t][n] <= table_x[t][n - 1])
                    $fatal(1, "medhold_model: table levels must rise");
        buf_tau = lookup("buf_tau");

        cmp_rise_a = lookup("cmp_rise_a");
        cmp_rise_delay = lookup("cmp_rise_delay");
        cmp_stop_a = lookup("cmp_stop_a");
        cmp_stop_delay = lookup("cmp_stop_delay");
        latch_delay = lookup("latch_delay");
        ka_step_v = lookup("ka_step_v");

        if (!(ch > 0 && ik > 0 && gate_imax > 0 && buf_tau > 0 && cmp_rise_a > cmp_stop_a && cmp_stop_a > 0))
            $fatal(1, "medhold_model: ch, ik, gate_imax, buf_tau and the thresholds must be positive, rise above stop");
    endtask

    // tables

    // straight lines between points, held flat beyond the ends
    function automatic real linear(input int t, input real x);
        if (x <= table_x[t][0])
            return table_y[t][0];
        for (int n = 1; n < points[t]; n++)
            if (x <= table_x[t][n])
                return table_y[t][n - 1] + (table_y[t][n] - table_y[t][n - 1])
                    * (x - table_x[t][n - 1]) / (table_x[t][n] - table_x[t][n - 1]);
        return table_y[t][points[t] - 1];
    endfunction

    // the mirror's output against its input, on log scales, with a constant ratio beyond the ends
    function automatic real mirror(input real current);
        real lx, fraction;
        if (current <= 0)
            return 0.0;
        if (current <= mirror_in[0])
            return current * mirror_out[0] / mirror_in[0];
        for (int n = 1; n < mirror_points; n++)
            if (current <= mirror_in[n]) begin
                lx = $ln(current);
                fraction = (lx - $ln(mirror_in[n - 1])) / ($ln(mirror_in[n]) - $ln(mirror_in[n - 1]));
                return $exp($ln(mirror_out[n - 1]) + fraction * ($ln(mirror_out[n]) - $ln(mirror_out[n - 1])));
            end
        return current * mirror_out[mirror_points - 1] / mirror_in[mirror_points - 1];
    endfunction

    // loop

    task automatic step(input real dt);
        real now, vsel, gm, i_cmp;
        logic rsth, risenow, stopnow, pkset;
        now = $realtime * 1e-9;

        // gate and mirror
        vsel = gate ? vin : 0.0;
        gm = linear(GM, vsel);
        i_gate = gm * (vsel - vout - linear(VOS, vsel));
        if (i_gate < 0)
            i_gate = 0;
        if (i_gate > gate_imax)
            i_gate = gate_imax;

        // with ka low, x is pulled to vdd and the mirror carries nothing
        i_hold = linear(LEAK, hold);
        if (ka)
            i_hold += mirror(i_gate) - ik;

        rsth = reset && !gate;
        if (rsth)
            hold = 0.0;
        else
            hold += i_hold * dt / ch;
        if (hold > vdd)
            hold = vdd;
        if (hold < 0)
            hold = 0;

        vout += (hold + linear(BUF, hold) - vout) * (1.0 - $exp(-dt / buf_tau));

        // comparator, each output after its delay
        i_cmp = ka ? i_gate : 0.0;
        risenow = i_cmp > cmp_rise_a;
        stopnow = i_cmp < cmp_stop_a;
        if (!risenow)
            rise_since = now;
        rise = risenow && (now - rise_since >= cmp_rise_delay);
        if (stopnow != stop && stop_since < 0)
            stop_since = now;
        if (stopnow == stop)
            stop_since = -1;
        else if (now - stop_since >= cmp_stop_delay) begin
            stop = stopnow;
            stop_since = -1;
        end

        // arm flag and peak latch, both cleared by reset
        if (reset) begin
            arm = 1'b0;
            pk = 1'b0;
        end else begin
            if ((rise && !stop) || (reset_last && stop))
                arm = 1'b1;
            pkset = arm && stop;
            if (!pkset)
                set_since = now;
            if (pkset && (now - set_since >= latch_delay))
                pk = 1'b1;
        end
        reset_last = reset;

        if (ka && pk)
            hold += ka_step_v;
        ka = !pk;
    endtask

    initial begin
        load();
        loaded = 1'b1;
        hold = 0.0;
        vout = 0.0;
        i_gate = 0.0;
        i_hold = 0.0;
        pk = 1'b0;
        stop = 1'b0;
        ka = 1'b1;
        rise = 1'b0;
        arm = 1'b0;
        reset_last = 1'b1;
        rise_since = 0.0;
        stop_since = -1.0;
        set_since = 0.0;
        last_edge = -1.0;
    end

    // steps fall half a step off the clock's edges, so that pk and stop never change on an
    // edge where the sequencer samples them, and the last ends before the next edge
    always @(posedge clk) begin
        real period, dt;
        if (loaded && last_edge >= 0) begin
            period = $realtime - last_edge;
            dt = period / STEPS;
            last_edge = $realtime;
            #(dt / 2);
            for (int n = 0; n < STEPS; n++) begin
                step(dt * 1e-9);
                if (n < STEPS - 1)
                    #(dt);
            end
        end else
            last_edge = $realtime;
    end

endmodule
