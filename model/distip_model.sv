// Real-number model of the DISTIP phase law driving two SCPA halves and a harmonic meter.
`timescale 1fs / 1fs

// SCPA HALF
// The drain follows its LO between ground and the half's amplitude.
module scpa_half #(parameter real AMPLITUDE = 1.0) (
    input  logic lo,
    output real  drain
);
    assign drain = lo ? AMPLITUDE : 0.0;
endmodule

// HARMONIC METER
// Both halves are piecewise constant, so the Fourier integral of harmonic n
// over one period is the sum of every jump times exp(-j n w t) over j 2 pi n.
module harmonic_meter #(parameter real PERIOD_FS = 1.0e6) (
    input var real x,
    input logic    armed
);
    localparam real PI = 3.14159265358979323846;
    real start_fs;
    real last;
    real cos1, sin1, cos3, sin3;

    task automatic clear(input real level);
        start_fs = $realtime;
        last = level;
        cos1 = 0.0;
        sin1 = 0.0;
        cos3 = 0.0;
        sin3 = 0.0;
    endtask

    always @(x) begin
        if (armed) begin
            real jump, angle;
            jump = x - last;
            angle = 2.0 * PI * ($realtime - start_fs) / PERIOD_FS;
            cos1 += jump * $cos(angle);
            sin1 += jump * $sin(angle);
            cos3 += jump * $cos(3.0 * angle);
            sin3 += jump * $sin(3.0 * angle);
        end
        last = x;
    end

    function automatic real fundamental();
        return $sqrt(cos1 * cos1 + sin1 * sin1) / (2.0 * PI);
    endfunction

    function automatic real third();
        return $sqrt(cos3 * cos3 + sin3 * sin3) / (6.0 * PI);
    endfunction
endmodule

// PHASE LAW AND HD3 PREDICTION
module distip_model;
    localparam int UNITS = 64;
    localparam real FREQ_HZ = 1.2e9;
    localparam real PERIOD_FS = 1.0e15 / FREQ_HZ;

    // parameters from the block runs
    real unit_current [UNITS];      // DC run of the sample
    bit  unit_seen [UNITS];
    bit  measured [UNITS];
    real measured_phase [UNITS];
    real measured_duty [UNITS];
    int  quadrant;

    // law
    real weight [UNITS + 1];        // W(k), sample
    real residual [UNITS];          // s(k)
    real phase [UNITS];
    real duty [UNITS];
    real phi0;

    // SCPA halves
    logic lo_first, lo_second;
    real  drain_first, drain_second, drain_sum;
    logic armed;

    scpa_half half_first (.lo(lo_first), .drain(drain_first));
    scpa_half half_second (.lo(lo_second), .drain(drain_second));
    assign drain_sum = drain_first + drain_second;
    harmonic_meter #(.PERIOD_FS(PERIOD_FS)) meter (.x(drain_sum), .armed(armed));

    // PARAMETER FILE
    task automatic read_parameters(input string path);
        int file, count, code, line_number;
        string line, key, extra;
        real first, second;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count <= 0 || key.len() == 0 || key[0] == "#") continue;

            count = $sscanf(line, "%s %d %f %f %s", key, code, first, second, extra);
            if (count < 2) $fatal(1, "%s line %0d: no code in '%s'", path, line_number, line);
            if (code < 0 || code >= UNITS) $fatal(1, "%s line %0d: unknown code %0d", path, line_number, code);
            if (key == "unit") begin
                if (count != 3) $fatal(1, "%s line %0d: '%s' takes a code and a current", path, line_number, key);
                if (!(first > 0.0 && first < 1.0)) $fatal(1, "%s line %0d: current %g is not a unit current", path, line_number, first);
                if (unit_seen[code]) $fatal(1, "%s line %0d: unit %0d given twice", path, line_number, code);
                unit_seen[code] = 1;
                unit_current[code] = first;
            end else if (key == "measured") begin
                if (count != 4) $fatal(1, "%s line %0d: 'measured' takes a code, a phase and a duty", path, line_number);
                if (measured[code]) $fatal(1, "%s line %0d: code %0d measured twice", path, line_number, code);
                if (!(first > -1.0e3 && first < 1.0e3)) $fatal(1, "%s line %0d: phase %g out of range", path, line_number, first);
                if (!(second > 0.0 && second < 100.0)) $fatal(1, "%s line %0d: duty %g is not a percentage", path, line_number, second);
                measured[code] = 1;
                measured_phase[code] = first;
                measured_duty[code] = second;
            end else begin
                $fatal(1, "%s line %0d: unknown key '%s'", path, line_number, key);
            end
        end
        $fclose(file);

        if (line_number == 0) $fatal(1, "parameter file %s is empty", path);
        for (int j = 0; j < UNITS; j++)
            if (!unit_seen[j]) $fatal(1, "%s: no current for unit %0d", path, j);
        if (!measured[0] || !measured[UNITS - 1]) $fatal(1, "%s: codes 0 and %0d must both be measured", path, UNITS - 1);
    endtask

    // LAW
    // phase(k) = phi0 + 90 q + 90 W(k)/W(64) + s(k). The transient runs with
    // the same sample as the DC run, so its residuals are taken against the
    // same W and carry the bend of the comparator, buffer and integrators.
    task automatic build_law();
        int below, above;

        weight[0] = 0.0;
        for (int k = 1; k <= UNITS; k++)
            weight[k] = weight[k - 1] + unit_current[k - 1];

        phi0 = measured_phase[0];
        for (int k = 0; k < UNITS; k++)
            if (measured[k])
                residual[k] = measured_phase[k] - phi0 - 90.0 * weight[k] / weight[UNITS];

        // residual and duty linear between measured codes
        below = 0;
        for (int k = 0; k < UNITS; k++) begin
            if (measured[k]) begin
                below = k;
                duty[k] = measured_duty[k];
                continue;
            end
            above = k + 1;
            while (!measured[above]) above++;
            residual[k] = residual[below] + (residual[above] - residual[below]) * (k - below) / (above - below);
            duty[k] = measured_duty[below] + (measured_duty[above] - measured_duty[below]) * (k - below) / (above - below);
        end

        for (int k = 0; k < UNITS; k++)
            phase[k] = phi0 + 90.0 * quadrant + 90.0 * weight[k] / weight[UNITS] + residual[k];
    endtask

    // ONE LO PERIOD OF BOTH HALVES
    // Each LO is high for its duty around the centre of its pulse.
    function automatic real wrap_fs(input real time_fs);
        return time_fs - PERIOD_FS * $floor(time_fs / PERIOD_FS);
    endfunction

    function automatic logic level_at(input real rise_fs, input real fall_fs, input real time_fs);
        if (rise_fs < fall_fs) return time_fs >= rise_fs && time_fs < fall_fs;
        return time_fs >= rise_fs || time_fs < fall_fs;
    endfunction

    task automatic run_period(input int first_code, input int second_code, output real hd3);
        real rise [2], fall [2], edge_time [4];
        logic edge_level [4];
        int edge_half [4], order [4];
        real wait_fs;

        rise[0] = wrap_fs((phase[first_code] / 360.0 - duty[first_code] / 200.0) * PERIOD_FS);
        fall[0] = wrap_fs((phase[first_code] / 360.0 + duty[first_code] / 200.0) * PERIOD_FS);
        rise[1] = wrap_fs((phase[second_code] / 360.0 - duty[second_code] / 200.0) * PERIOD_FS);
        fall[1] = wrap_fs((phase[second_code] / 360.0 + duty[second_code] / 200.0) * PERIOD_FS);
        for (int h = 0; h < 2; h++) begin
            edge_time[2 * h] = rise[h];
            edge_level[2 * h] = 1'b1;
            edge_half[2 * h] = h;
            edge_time[2 * h + 1] = fall[h];
            edge_level[2 * h + 1] = 1'b0;
            edge_half[2 * h + 1] = h;
        end
        for (int i = 0; i < 4; i++) order[i] = i;
        for (int i = 1; i < 4; i++)
            for (int j = i; j > 0 && edge_time[order[j]] < edge_time[order[j - 1]]; j--) begin
                int swap;
                swap = order[j];
                order[j] = order[j - 1];
                order[j - 1] = swap;
            end

        // levels at the end of the previous period, so an edge at time 0 is met
        armed = 1'b0;
        lo_first = level_at(rise[0], fall[0], PERIOD_FS - 0.5);
        lo_second = level_at(rise[1], fall[1], PERIOD_FS - 0.5);
        #1;
        meter.clear(drain_sum);
        armed = 1'b1;
        for (int i = 0; i < 4; i++) begin
            wait_fs = edge_time[order[i]] - ($realtime - meter.start_fs);
            #(wait_fs > 0.0 ? wait_fs : 0.0);
            if (edge_half[order[i]] == 0) lo_first = edge_level[order[i]];
            else lo_second = edge_level[order[i]];
        end
        #(PERIOD_FS - ($realtime - meter.start_fs));
        armed = 1'b0;
        hd3 = meter.third() / meter.fundamental();
    endtask

    // RUN
    initial begin
        string path;
        real hd3_in_phase, hd3, reduction, best_reduction, step, largest;
        int best_code, largest_code;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("quadrant=%d", quadrant)) quadrant = 0;
        read_parameters(path);
        build_law();

        for (int k = 0; k < UNITS; k++)
            $display("phase %0d %.4f %.4f", k, phase[k], duty[k]);

        largest = 0.0;
        largest_code = 1;
        for (int k = 1; k < UNITS; k++) begin
            step = phase[k] - phase[k - 1];
            if ((step < 0.0 ? -step : step) > largest) begin
                largest = step < 0.0 ? -step : step;
                largest_code = k;
            end
        end

        run_period(0, 0, hd3_in_phase);
        best_reduction = -1.0e9;
        best_code = 0;
        for (int c = 1; c < UNITS; c++) begin
            run_period(0, c, hd3);
            // a perfect notch is reported as 200 dB, not as infinity
            reduction = hd3 > 1.0e-10 * hd3_in_phase ? 20.0 * $log10(hd3_in_phase / hd3) : 200.0;
            if (reduction > best_reduction) begin
                best_reduction = reduction;
                best_code = c;
            end
        end

        $display("max_step_deg = %.4f", largest);
        $display("max_step_code = %0d", largest_code);
        $display("hd3_reduction_db = %.4f", best_reduction);
        $display("best_code = %0d", best_code);
        $display("best_offset_deg = %.4f", phase[best_code] - phase[0]);
        $finish;
    end
endmodule
