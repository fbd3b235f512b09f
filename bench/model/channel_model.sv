`timescale 1ns / 1ps

module channel_model;

    localparam real BASELINE = 0.5;
    localparam real PEAKING = 2e-6;
    localparam real PERIOD_NS = 100.0;
    localparam real INPUT_STEP_NS = 2.0;
    localparam real RESET_RELEASE_NS = 3000.0;
    localparam int  MAX_PULSES = 4096;
    localparam int  MAX_NOISE = 2000000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test = 1'b0;
    logic [15:0] count = 16'd0;
    real         vin = BASELINE;
    real         vout, hold_node;
    logic        pk, stop, gate, hold, reset;

    real pulse_start[MAX_PULSES], pulse_amplitude[MAX_PULSES];
    int  pulses = 0;
    real noise_time[MAX_NOISE], noise_value[MAX_NOISE];
    int  noise_points = 0;
    real end_ns, record_step_ns, vdd;
    int  record_fd;

    medhold_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .pk    (pk),
        .stop  (stop),
        .test  (test),
        .count (count),
        .gate  (gate),
        .hold  (hold),
        .reset (reset)
    );

    medhold_model channel (
        .clk   (clk),
        .vin   (vin),
        .gate  (gate),
        .reset (reset),
        .vout  (vout),
        .hold  (hold_node),
        .pk    (pk),
        .stop  (stop)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // inputs

    function automatic real crrc4(input real t);
        real x;
        if (t <= 0)
            return 0.0;
        x = t / PEAKING;
        return x * x * x * x * $exp(4.0 - 4.0 * x);
    endfunction

    task automatic read_pulses(input string path);
        int fd, code;
        string line;
        real start, amplitude;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "channel_model: cannot open pulse file '%s'", path);
        while (!$feof(fd)) begin
            line = "";
            code = $fgets(line, fd);
            if (code == 0 || line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            if ($sscanf(line, "%f %f", start, amplitude) != 2)
                $fatal(1, "channel_model: unreadable pulse line '%s'", line);
            if (pulses > 0 && start < pulse_start[pulses - 1])
                $fatal(1, "channel_model: pulses out of order at '%s'", line);
            if (pulses == MAX_PULSES)
                $fatal(1, "channel_model: more than %0d pulses", MAX_PULSES);
            pulse_start[pulses] = start;
            pulse_amplitude[pulses] = amplitude;
            pulses++;
        end
        $fclose(fd);
    endtask

    task automatic read_noise(input string path);
        int fd, code;
        string line;
        real t, value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "channel_model: cannot open noise file '%s'", path);
        while (!$feof(fd)) begin
            line = "";
            code = $fgets(line, fd);
            if (code == 0 || line.len() == 0 || line.substr(0, 0) == "\n")
                continue;
            if ($sscanf(line, "%f %f", t, value) != 2)
                $fatal(1, "channel_model: unreadable noise line '%s'", line);
            if (noise_points == MAX_NOISE)
                $fatal(1, "channel_model: more than %0d noise points", MAX_NOISE);
            noise_time[noise_points] = t;
            noise_value[noise_points] = value;
            noise_points++;
        end
        $fclose(fd);
        if (noise_points < 2)
            $fatal(1, "channel_model: noise file '%s' has fewer than two points", path);
    endtask

    // the shaper's output, pulses summed from the first that can still matter
    int first_pulse = 0;
    int noise_index = 0;

    function automatic real noise_at(input real t);
        while (noise_index < noise_points - 2 && noise_time[noise_index + 1] < t)
            noise_index++;
        if (noise_points == 0 || t <= noise_time[0])
            return noise_points == 0 ? 0.0 : noise_value[0];
        if (t >= noise_time[noise_points - 1])
            return noise_value[noise_points - 1];
        return noise_value[noise_index] + (noise_value[noise_index + 1] - noise_value[noise_index])
            * (t - noise_time[noise_index]) / (noise_time[noise_index + 1] - noise_time[noise_index]);
    endfunction

    function automatic real shaper(input real t);
        real value = BASELINE + noise_at(t);
        while (first_pulse < pulses && t - pulse_start[first_pulse] > 20 * PEAKING)
            first_pulse++;
        for (int n = first_pulse; n < pulses && pulse_start[n] < t; n++)
            value += pulse_amplitude[n] * crrc4(t - pulse_start[n]);
        return value;
    endfunction

    always #(INPUT_STEP_NS) vin = shaper($realtime * 1e-9);

    // record

    initial begin
        string path;
        real value;
        int number;

        if (!$value$plusargs("pulses=%s", path))
            $fatal(1, "channel_model: no +pulses=FILE");
        read_pulses(path);
        if ($value$plusargs("noise=%s", path))
            read_noise(path);
        if (!$value$plusargs("end_us=%f", value))
            $fatal(1, "channel_model: no +end_us=TIME");
        end_ns = value * 1e3;
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "channel_model: no +vdd=VOLTS");
        record_step_ns = 10.0;
        if ($value$plusargs("record_step_ns=%f", value))
            record_step_ns = value;
        if ($value$plusargs("count=%d", number)) begin
            test = 1'b1;
            count = number[15:0];
        end
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "channel_model: no +record=FILE");
        record_fd = $fopen(path, "w");
        if (record_fd == 0)
            $fatal(1, "channel_model: cannot write '%s'", path);
        $fdisplay(record_fd, "time vin vout hold");

        #(RESET_RELEASE_NS) rst_n = 1'b1;
    end

    initial begin
        #1;
        forever begin
            $fdisplay(record_fd, "%.9e %.9e %.9e %.9e", $realtime * 1e-9, vin, vout, hold ? vdd : 0.0);
            #(record_step_ns);
        end
    end

    initial begin
        #1;
        #(end_ns);
        $fclose(record_fd);
        $display("channel_model: %0d pulses, %.1f us", pulses, end_ns * 1e-3);
        $finish;
    end

endmodule
