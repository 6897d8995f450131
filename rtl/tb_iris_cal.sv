`timescale 1ns/1ps
// ==================================================================================================
// rtl/tb_iris_cal.sv -- Self-checking bench of iris_cal around a loop model
// ==================================================================================================
// Loop model, checks and figures: the datasheet of the blocks, section 11.
module tb_iris_cal;
    localparam real PERIOD   = 4.0;     // 250 MHz
    localparam real SIGMA    = 0.1;     // comparator noise, LSB rms (the noise budget)
    // Residue bound, LSB (vector magnitude), any rotation up to +-15 deg on either axis: the -40 dBc
    // limit is 3.58 LSB combined; 0.5 LSB of DAC DNL and 0.5 LSB of comparator residual leave 2.58.
    localparam real BOUND    = 2.5;
    localparam int  CAL_N    = 96;      // cycles from reset release (bias good) to cal_done

    logic rst_n;  // unknown until the bench asserts reset: X to 0 is the edge that resets
    logic clk = 1'b0, bias_ok = 1'b0, cmp_i = 1'b0, cmp_q = 1'b0, load_en = 1'b0;
    logic [6:0] load_i = '0, load_q = '0;
    logic [6:0] code_i, code_q;
    logic mute, az, strobe, cal_done;

    iris_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // the analog loop
    real off_i = 0.0, off_q = 0.0, th_i = 0.0, th_q = 0.0;
    real sigma = SIGMA;                 // a listed case may set its own (0: the review's arithmetic)
    integer seed = 20240611;
    int strobes = 0;
    function automatic real gauss();
        gauss = $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction
    function automatic real res_i();
        res_i = off_i + $signed(code_i);
    endfunction
    function automatic real res_q();
        res_q = off_q + $signed(code_q);
    endfunction
    always @(posedge strobe) begin
        real di, dq, c, s;
        strobes++;
        di = res_i() * $cos(th_i * 3.14159265358979 / 180.0) + res_q() * $sin(th_i * 3.14159265358979 / 180.0);
        dq = res_q() * $cos(th_q * 3.14159265358979 / 180.0) + res_i() * $sin(th_q * 3.14159265358979 / 180.0);
        di = di + sigma * gauss();
        dq = dq + sigma * gauss();
        #0.3;  // latch resolution
        cmp_i = di > 0.0;
        cmp_q = dq > 0.0;
    end

    // each decision as the logic took it: the comparator outputs it sampled and the codes after it
    // (the decision edge ends the strobe cycle; the latch holds cmp until the next strobe)
    localparam int DEC_MAX = 16;
    int  dec_n = 0;
    bit  dec_ci[DEC_MAX], dec_cq[DEC_MAX];
    int  dec_code_i[DEC_MAX], dec_code_q[DEC_MAX];
    always @(negedge strobe) begin
        #0.05;
        if (dec_n < DEC_MAX) begin
            dec_ci[dec_n] = cmp_i;
            dec_cq[dec_n] = cmp_q;
            dec_code_i[dec_n] = $signed(code_i);
            dec_code_q[dec_n] = $signed(code_q);
        end
        dec_n++;
    end

    // the plan's search: weights 28 16 12 8 5 3 2 1, down on cmp high, saturated to [-64, +63]
    function automatic int ref_weight(input int k);
        case (k)
            0: ref_weight = 28;
            1: ref_weight = 16;
            2: ref_weight = 12;
            3: ref_weight = 8;
            4: ref_weight = 5;
            5: ref_weight = 3;
            6: ref_weight = 2;
            default: ref_weight = 1;
        endcase
    endfunction
    function automatic int ref_step(input int acc, input bit cmp, input int w);
        int nx;
        nx = cmp ? acc - w : acc + w;
        if (nx > 63) nx = 63;
        if (nx < -64) nx = -64;
        ref_step = nx;
    endfunction

    int passed = 0, failed = 0, unknowns = 0;
    real worst = 0.0, worst10 = 0.0;
    int cycles;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            if (failed <= 20)
                $display("FAIL: %s (off %0.2f %0.2f, th %0.1f %0.1f, codes %0d %0d, t %0t)", what, off_i, off_q,
                         th_i, th_q, $signed(code_i), $signed(code_q), $time);
        end
    endtask

    // reset, then bias_ok high after `late` cycles; returns the cycles from reset release to cal_done
    task automatic calibrate(input int late, output int n);
        n = 0;
        rst_n = 1'b0;
        bias_ok = 1'b0;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        while (!cal_done && n < 400) begin
            if (n == late)
                bias_ok = 1'b1;
            @(posedge clk);
            #0.1;
            n++;
        end
    endtask

    // the best code that the saturated range allows, per axis
    function automatic int ideal(input real off);
        real c;
        c = -off;
        if (c > 63.0) c = 63.0;
        if (c < -64.0) c = -64.0;
        ideal = $rtoi(c >= 0 ? c + 0.5 : c - 0.5);
    endfunction

    // the decisions of the last search against the plan's search fed the same comparator outputs
    task automatic check_decisions();
        int ri, rq, k, bad;
        ri = 0; rq = 0; bad = -1;
        for (k = 0; k < 8 && k < dec_n && bad < 0; k++) begin
            ri = ref_step(ri, dec_ci[k], ref_weight(k));
            rq = ref_step(rq, dec_cq[k], ref_weight(k));
            if (dec_code_i[k] != ri || dec_code_q[k] != rq) bad = k;
        end
        if (bad >= 0)
            check(1'b0, $sformatf("decision %0d: codes %0d %0d, the plan's search gives %0d %0d", bad,
                                  dec_code_i[bad], dec_code_q[bad], ri, rq));
        else
            check(dec_n == 8, $sformatf("%0d decisions, not 8", dec_n));
    endtask

    task automatic run_case(input real oi, input real oq, input real ti, input real tq, input bit range_end);
        real ei, eq, mag;
        off_i = oi; off_q = oq; th_i = ti; th_q = tq;
        dec_n = 0;
        calibrate(0, cycles);
        check(cal_done === 1'b1 && cycles == CAL_N, $sformatf("cal_done at cycle %0d", cycles));
        check_decisions();
        ei = res_i();
        eq = res_q();
        mag = $sqrt(ei * ei + eq * eq);
        if (!range_end) begin
            if (mag > worst) worst = mag;
            if (mag > worst10 && ti <= 10.0 && ti >= -10.0 && tq <= 10.0 && tq >= -10.0) worst10 = mag;
            check(mag <= BOUND, $sformatf("residue %0.2f LSB", mag));
        end else begin
            // at an end of the range: the code sits within 1 LSB of the best that the range allows,
            // on the side that opposes the offset (no wrap)
            int di, dq;
            di = $signed(code_i) - ideal(oi);
            dq = $signed(code_q) - ideal(oq);
            check(di >= -1 && di <= 1 && dq >= -1 && dq <= 1 && !(oi > 1 && $signed(code_i) > 0) &&
                  !(oi < -1 && $signed(code_i) < 0), $sformatf("range end: codes off the best by %0d %0d", di, dq));
        end
    endtask

    // One listed case from a file: lines "key value" (off_i, off_q in LSB; th_i, th_q in degrees, as
    // in the loop model above; sigma in LSB rms), '#' starts a comment. One single pass of the
    // search; the residue is printed as a listed miss (or plainly as a pass) and counted apart.
    int listed_misses = 0, listed_passes = 0;
    task automatic listed_case(input string path);
        int fd, r, have, lineno;
        string line, key;
        real val, ei, eq, mag;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            check(1'b0, {"listed case: cannot open ", path});
            return;
        end
        have = 0;
        lineno = 0;
        while ($fgets(line, fd) != 0) begin
            lineno++;
            key = "";
            r = $sscanf(line, "%s", key);
            if (r != 1 || key.len() == 0 || key[0] == "#")
                continue;
            r = $sscanf(line, "%s %f", key, val);
            if (r != 2) begin
                check(1'b0, $sformatf("listed case %s line %0d: no number after %s", path, lineno, key));
                have = -1;
                break;
            end
            if (key == "off_i") begin
                off_i = val; have |= 1;
            end else if (key == "off_q") begin
                off_q = val; have |= 2;
            end else if (key == "th_i") begin
                th_i = val; have |= 4;
            end else if (key == "th_q") begin
                th_q = val; have |= 8;
            end else if (key == "sigma") begin
                sigma = val; have |= 16;
            end else begin
                check(1'b0, $sformatf("listed case %s line %0d: unknown key %s", path, lineno, key));
                have = -1;
            end
            if (have < 0) break;
        end
        $fclose(fd);
        if (have != 31) begin
            if (have >= 0)
                check(1'b0, $sformatf("listed case %s: off_i, off_q, th_i, th_q and sigma not all given", path));
            sigma = SIGMA;
            return;
        end
        dec_n = 0;
        calibrate(0, cycles);
        // the logic itself must still finish on time and follow the plan's search
        check(cal_done === 1'b1 && cycles == CAL_N, $sformatf("listed case %s: cal_done at cycle %0d", path, cycles));
        check_decisions();
        sigma = SIGMA;
        ei = res_i();
        eq = res_q();
        mag = $sqrt(ei * ei + eq * eq);
        // -40 dBc is 3.58 LSB combined (0.89 mV at 0.25 mV a code)
        if (mag > BOUND) begin
            listed_misses++;
            $display("listed miss: %s (offset %0.2f %0.2f LSB, rotation %0.1f %0.1f deg, single pass): codes %0d %0d, residue %0.2f %0.2f LSB, %0.2f LSB combined (%0.1f dBc); not counted in failures",
                     path, off_i, off_q, th_i, th_q, $signed(code_i), $signed(code_q), ei, eq, mag,
                     20.0 * $log10(mag / 3.58) - 40.0);
        end else begin
            listed_passes++;
            $display("LISTED CASE PASSES, though listed as a miss: %s (offset %0.2f %0.2f LSB, rotation %0.1f %0.1f deg, single pass): codes %0d %0d, residue %0.2f %0.2f LSB, %0.2f LSB combined (%0.1f dBc), within the bench's bound of %0.2f LSB",
                     path, off_i, off_q, th_i, th_q, $signed(code_i), $signed(code_q), ei, eq, mag,
                     20.0 * $log10(mag / 3.58) - 40.0, BOUND);
        end
    endtask

    initial begin
        int n, i, j, k, held, strobes0;
        string case_path;
        static real ths[5] = '{-15.0, -10.0, 0.0, 10.0, 15.0};
        static real ends[8] = '{63.6, 63.9, 64.5, 80.0, -63.6, -63.9, -64.5, -80.0};
        logic [6:0] ci, cq;

        // ---- reset test: every output known while rst_n is low and after its release
        rst_n = 1'b0;
        #1;
        foreach (code_i[b]) unknowns += (code_i[b] !== 1'b0 && code_i[b] !== 1'b1);
        foreach (code_q[b]) unknowns += (code_q[b] !== 1'b0 && code_q[b] !== 1'b1);
        unknowns += (mute !== 1'b0 && mute !== 1'b1) + (az !== 1'b0 && az !== 1'b1) +
                    (strobe !== 1'b0 && strobe !== 1'b1) + (cal_done !== 1'b0 && cal_done !== 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        unknowns += $countbits({code_i, code_q, mute, az, strobe, cal_done}, 'x, 'z);
        check(mute === 1'b1 && az === 1'b0 && strobe === 1'b0 && cal_done === 1'b0, "outputs after reset");
        $display("reset_unknowns = %0d", unknowns);

        // ---- grid: offsets over +-64 LSB (step 16/3), rotations up to +-15 degrees on each axis
        for (k = 0; k < 25; k++)
            for (i = 0; i <= 24; i++)
                for (j = 0; j <= 24; j++)
                    run_case(-64.0 + i * 16.0 / 3.0, -64.0 + j * 16.0 / 3.0, ths[k / 5], ths[k % 5], 1'b0);
        // off-grid offsets at the two worst rotations, from the seeded generator
        for (n = 0; n < 400; n++)
            run_case($dist_uniform(seed, -6400, 6400) / 100.0, $dist_uniform(seed, -6400, 6400) / 100.0,
                     (n % 2) ? 15.0 : -15.0, (n % 4 < 2) ? -15.0 : 15.0, 1'b0);
        $display("worst_residue_lsb = %0.3f", worst);
        $display("worst_residue_10deg_lsb = %0.3f", worst10);

        // ---- ends of the range, each axis, the other axis in range, 0 and 10 degrees
        foreach (ends[e]) begin
            run_case(ends[e], 10.3, 0.0, 0.0, 1'b1);
            // rotated only where the other axis can still be nulled: a railed axis (80 LSB) leaves
            // 16 LSB whose cross term (2.8 LSB at 10 deg) no code of the other axis can cancel
            if (ends[e] < 65.0 && ends[e] > -65.0)
                run_case(-20.7, ends[e], 10.0, -10.0, 1'b1);
            else
                run_case(-20.7, ends[e], 0.0, 0.0, 1'b1);
            run_case(ends[e], ends[7 - e], 0.0, 0.0, 1'b1);
        end

        off_i = 17.4; off_q = -33.2; th_i = 5.0; th_q = -5.0;

        // ---- bias_ok low: no calibration, core muted, comparators idle
        strobes0 = strobes;
        calibrate(1000, n);
        check(cal_done === 1'b0 && mute === 1'b1 && strobes == strobes0, "bias_ok low: no calibration");

        // ---- bias_ok late: cal_done 96 cycles after bias_ok, az starts 16 cycles after it
        calibrate(50, n);
        check(n == 50 + CAL_N, $sformatf("bias_ok late: cal_done at %0d, not %0d", n, 50 + CAL_N));
        check($signed(code_i) == -17 && $signed(code_q) == 33, "bias_ok late: codes");

        // ---- bias_ok glitch (one cycle low) in the middle of the search: restart from the glitch
        rst_n = 1'b0;
        bias_ok = 1'b1;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (60) @(negedge clk);
        bias_ok = 1'b0;
        @(negedge clk);
        bias_ok = 1'b1;
        n = 0;
        while (!cal_done && n < 400) begin
            @(posedge clk);
            #0.1;
            n++;
        end
        check(n >= CAL_N && n <= CAL_N + 2, $sformatf("glitch before cal_done: cal_done %0d cycles after it", n));
        check($signed(code_i) == -17 && $signed(code_q) == 33, "glitch before cal_done: codes");

        // ---- a glitch shorter than a cycle during the search: codes still right, cal_done comes
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (45) @(negedge clk);
        #1.3 bias_ok = 1'b0;
        #1.0 bias_ok = 1'b1;
        n = 0;
        while (!cal_done && n < 400) begin
            @(posedge clk);
            #0.1;
            n++;
        end
        check(cal_done === 1'b1 && $signed(code_i) == -17 && $signed(code_q) == 33, "short glitch: codes");

        // ---- loss of bias_ok after cal_done: codes, cal_done and unmute held; no strobe
        ci = code_i;
        cq = code_q;
        strobes0 = strobes;
        bias_ok = 1'b0;
        held = 1;
        repeat (40) begin
            @(negedge clk);
            held &= (code_i == ci && code_q == cq && cal_done === 1'b1 && mute === 1'b0 && az === 1'b0);
        end
        bias_ok = 1'b1;
        repeat (200) begin
            @(negedge clk);
            held &= (code_i == ci && code_q == cq && cal_done === 1'b1 && mute === 1'b0);
        end
        check(held && strobes == strobes0, "bias_ok lost after cal_done: codes held, no recalibration");

        // ---- load_en overrides the codes and unmutes; releasing it restores the calibrated codes
        load_i = 7'sd45;
        load_q = -7'sd60;
        load_en = 1'b1;
        #0.5;
        check(code_i == 7'sd45 && code_q == -7'sd60 && mute === 1'b0, "load_en: loaded codes");
        load_en = 1'b0;
        #0.5;
        check(code_i == ci && code_q == cq, "load_en released: calibrated codes");
        // load_en in reset: codes loaded, core unmuted
        rst_n = 1'b0;
        load_en = 1'b1;
        #0.5;
        check(code_i == 7'sd45 && code_q == -7'sd60 && mute === 1'b0 && az === 1'b0 && strobe === 1'b0,
              "load_en during reset");
        load_en = 1'b0;
        #0.5;
        check(code_i == 7'd0 && code_q == 7'd0 && mute === 1'b1 && cal_done === 1'b0, "reset: codes 0, muted");

        // ---- a reset after cal_done recalibrates; mute/az/strobe sequence timing
        off_i = -41.1; off_q = 2.2; th_i = 0.0; th_q = 0.0;
        begin
            int az_first, az_n, mute_last, st_n, st_first;
            az_first = -1; az_n = 0; mute_last = -1; st_n = 0; st_first = -1;
            rst_n = 1'b0;
            bias_ok = 1'b1;
            @(negedge clk);
            rst_n = 1'b1;
            for (n = 1; n <= 100; n++) begin
                @(posedge clk);
                #0.1;
                // here the cycle number n has started
                if (az) begin
                    az_n++;
                    if (az_first < 0) az_first = n;
                end
                if (mute) mute_last = n;
                if (strobe) begin
                    st_n++;
                    if (st_first < 0) st_first = n;
                end
            end
            check(az_first == 16 && az_n == 8, $sformatf("az in cycles %0d.. (%0d cycles)", az_first, az_n));
            check(mute_last == 23, $sformatf("mute ends after cycle %0d", mute_last));
            check(st_first == 39 && st_n == 8, $sformatf("strobe first in cycle %0d, %0d strobes", st_first, st_n));
            check(cal_done === 1'b1 && res_i() <= 1.0 && res_i() >= -1.0 && res_q() <= 1.0 && res_q() >= -1.0,
                  "reset recalibrates");
        end

        calibrate(0, cycles);
        $display("cal_cycles = %0d", cycles);

        // ---- listed cases (tests/cases), each a single pass, reported apart from the failures
        for (n = 0; $value$plusargs($sformatf("case%0d=%%s", n), case_path); n++)
            listed_case(case_path);
        $display("listed_misses = %0d", listed_misses);
        $display("listed_passes = %0d", listed_passes);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
