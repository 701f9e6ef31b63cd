// ------------------------------------------------------------------------------
// jujrc_model_tb.sv  known answers for the jujrc model
// ------------------------------------------------------------------------------

// Half period: cap * vref / current + td + tg, with vref 0.6 V low and 0.5 V high.
//
//   side     cap      current                 td       tg
//   low  a   2.0 pF    4 uA + 0.125 uA/code   4 ns     2 ns
//   low  b   2.5 pF    6 uA + 0.1 uA/code     5 ns     3 ns
//   high a   2.0 pF   36 uA + 1 uA/code       1.2 ns   0.8 ns
//   high b   2.5 pF   40 uA + 1.25 uA/code    1.5 ns   0.6 ns
//
// Low range at code 0: a 1.2p/4u + 6n = 306 ns, b 1.5p/6u + 8n = 258 ns, so the
// period is 564 ns with 54.2553 % duty. The jitter file has the same means and
// terms (ps) of comparator, kT/C and source of 30, 10, 150 (low a), 40, 15, 120
// (low b), 20, 5, 25 (high a) and 22, 6, 30 (high b), so the period jitter is
// 275.18 ps low and 63.01 ps high, against 199.3 ps and 49.7 ps with the source
// terms uncorrelated.

`timescale 1ns/1fs

module jujrc_model_tb;

    localparam KNOWN = "tests/cases/model_known.params";
    localparam NOISY = "tests/cases/model_jitter.params";

    localparam real PERIOD_TOLERANCE_PCT = 0.1;     // of the period
    localparam real DUTY_TOLERANCE_PP    = 0.1;     // percentage points
    localparam real JITTER_TOLERANCE     = 0.05;    // of the expected rms
    localparam int  JITTER_PERIODS       = 4000;
    localparam int  EDGES_MAX            = 4 * JITTER_PERIODS + 16;

    int checks = 0;
    int failures = 0;

    task automatic check(string name, bit ok, string detail);
        checks++;
        if (ok)
            $display("PASS %s: %s", name, detail);
        else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real abs_real(real x);
        return x < 0.0 ? -x : x;
    endfunction

    // --------------------------------------------------------------------------
    // Known answers, no jitter
    // --------------------------------------------------------------------------

    logic       en_k = 1'b0;
    logic       range_k = 1'b0;
    logic [4:0] trim_k = 5'd0;
    logic       clk_k;

    jujrc_model #(.PARAMS(KNOWN), .JITTER(0)) u_known (
        .en(en_k), .range(range_k), .trim(trim_k), .clk(clk_k));

    int  edges_k = 0;
    real last_edge_k = -1.0;
    always @(clk_k)
        if ($realtime > 0.0) begin
            edges_k++;
            last_edge_k = $realtime;
        end

    // start from en low, run a few periods and check each against the known answer
    task automatic known_answer(bit r, int code, real period_ns, real duty_pct);
        real t_en, t_rise, t_fall, t_next, period, duty, worst_period, worst_duty;
        string name;
        name = $sformatf("known %s code %0d", r ? "high" : "low ", code);
        en_k = 1'b0;
        #100;
        range_k = r;
        trim_k = code;
        #100;
        en_k = 1'b1;
        t_en = $realtime;
        @(posedge clk_k);
        t_rise = $realtime;
        check({name, " starts at en"}, t_rise == t_en,
              $sformatf("first rise %.6f ns after en", t_rise - t_en));
        worst_period = 0.0;
        worst_duty = 0.0;
        for (int k = 0; k < 4; k++) begin
            @(negedge clk_k) t_fall = $realtime;
            @(posedge clk_k) t_next = $realtime;
            period = t_next - t_rise;
            duty = 100.0 * (t_fall - t_rise) / period;
            if (abs_real(period / period_ns - 1.0) > abs_real(worst_period))
                worst_period = period / period_ns - 1.0;
            if (abs_real(duty - duty_pct) > abs_real(worst_duty))
                worst_duty = duty - duty_pct;
            t_rise = t_next;
        end
        check({name, " period"}, abs_real(100.0 * worst_period) <= PERIOD_TOLERANCE_PCT,
              $sformatf("%.6f ns, expected %.6f ns, worst error %.2e %%",
                        period, period_ns, 100.0 * worst_period));
        check({name, " duty"}, abs_real(worst_duty) <= DUTY_TOLERANCE_PP,
              $sformatf("%.4f %%, expected %.4f %%, worst error %.2e pp",
                        duty, duty_pct, worst_duty));
        en_k = 1'b0;
    endtask

    // en low holds clk low, and clk stops at once when en falls in either half
    task automatic enable_checks();
        int count;
        real t_off;
        en_k = 1'b0;
        range_k = 1'b0;
        trim_k = 5'd0;
        #100;
        count = edges_k;
        #5000;
        check("en low holds clk low", clk_k === 1'b0 && edges_k == count,
              $sformatf("clk %b, %0d edges in 5 us", clk_k, edges_k - count));

        // low code 0: side a (clk high) lasts 306 ns, side b 258 ns
        en_k = 1'b1;
        #150;
        en_k = 1'b0;
        t_off = $realtime;
        #0.001;
        check("en falls while clk high", clk_k === 1'b0 && last_edge_k == t_off,
              $sformatf("clk %b, last edge %.6f ns after en fell", clk_k, last_edge_k - t_off));
        count = edges_k;
        #5000;
        check("no edges after en fell while clk high", clk_k === 1'b0 && edges_k == count,
              $sformatf("clk %b, %0d edges in 5 us", clk_k, edges_k - count));

        en_k = 1'b1;
        #(306.0 + 100.0);
        check("clk low in side b", clk_k === 1'b0, $sformatf("clk %b", clk_k));
        count = edges_k;
        en_k = 1'b0;
        #5000;
        check("no edges after en fell while clk low", clk_k === 1'b0 && edges_k == count,
              $sformatf("clk %b, %0d edges in 5 us", clk_k, edges_k - count));
    endtask

    // trim is sampled at the start of each half: a change inside side a moves
    // only the following side b
    task automatic sampling_check();
        real t_rise, t_fall, t_next;
        en_k = 1'b0;
        range_k = 1'b0;
        trim_k = 5'd0;
        #100;
        en_k = 1'b1;
        @(posedge clk_k) t_rise = $realtime;
        #100;
        trim_k = 5'd31;
        @(negedge clk_k) t_fall = $realtime;
        @(posedge clk_k) t_next = $realtime;
        // side a at code 0: 306 ns; side b at code 31: 1.5p/9.1u + 8n = 172.835165 ns
        check("trim sampled at the start of each half",
              abs_real(t_fall - t_rise - 306.0) < 1.0e-3
              && abs_real(t_next - t_fall - 172.835164835) < 1.0e-3,
              $sformatf("high %.6f ns (306), low %.6f ns (172.835165)",
                        t_fall - t_rise, t_next - t_fall));
        en_k = 1'b0;
        #100;
    endtask

    // --------------------------------------------------------------------------
    // Jitter, three instances: two of one seed, one of another
    // --------------------------------------------------------------------------

    logic       en_j = 1'b0;
    logic       range_j = 1'b0;
    logic [4:0] trim_j = 5'd16;
    logic [2:0] clk_j;

    jujrc_model #(.PARAMS(NOISY), .SEED(7)) u_jitter (
        .en(en_j), .range(range_j), .trim(trim_j), .clk(clk_j[0]));
    jujrc_model #(.PARAMS(NOISY), .SEED(7)) u_same_seed (
        .en(en_j), .range(range_j), .trim(trim_j), .clk(clk_j[1]));
    jujrc_model #(.PARAMS(NOISY), .SEED(8)) u_other_seed (
        .en(en_j), .range(range_j), .trim(trim_j), .clk(clk_j[2]));

    real edge_j  [3][EDGES_MAX];
    int  count_j [3] = '{0, 0, 0};

    for (genvar i = 0; i < 3; i++) begin : recorders
        always @(clk_j[i])
            if ($realtime > 0.0 && count_j[i] < EDGES_MAX) begin
                edge_j[i][count_j[i]] = $realtime;
                count_j[i]++;
            end
    end

    // rms deviation from the mean of periods, high and low times (ps) of the
    // periods recorded from edge index first (a rise)
    task automatic jitter_figures(int first, int periods, output real mean_ns,
                                  output real period_ps, output real high_ps,
                                  output real low_ps);
        real sum_p, sum_h, sum_l, sum_pp, sum_hh, sum_ll, p, h, l, n;
        sum_p = 0.0; sum_h = 0.0; sum_l = 0.0;
        sum_pp = 0.0; sum_hh = 0.0; sum_ll = 0.0;
        for (int k = 0; k < periods; k++) begin
            h = edge_j[0][first + 2 * k + 1] - edge_j[0][first + 2 * k];
            l = edge_j[0][first + 2 * k + 2] - edge_j[0][first + 2 * k + 1];
            p = h + l;
            sum_p += p; sum_h += h; sum_l += l;
            sum_pp += p * p; sum_hh += h * h; sum_ll += l * l;
        end
        n = periods;
        mean_ns   = sum_p / n;
        period_ps = 1.0e3 * $sqrt((sum_pp - sum_p * sum_p / n) / (n - 1.0));
        high_ps   = 1.0e3 * $sqrt((sum_hh - sum_h * sum_h / n) / (n - 1.0));
        low_ps    = 1.0e3 * $sqrt((sum_ll - sum_l * sum_l / n) / (n - 1.0));
    endtask

    task automatic jitter_run(bit r, output int first);
        range_j = r;
        trim_j = 5'd16;
        #100;
        first = count_j[0];
        en_j = 1'b1;
        wait (count_j[0] >= first + 2 * JITTER_PERIODS + 1);
        #1;
        en_j = 1'b0;
        #1000;
    endtask

    function automatic bit near(real value, real expected, real tolerance);
        return abs_real(value / expected - 1.0) <= tolerance;
    endfunction

    task automatic jitter_checks();
        int  first_low, first_high, same, differ;
        real mean_ns, period_ps, high_ps, low_ps;

        jitter_run(1'b0, first_low);
        jitter_run(1'b1, first_high);

        jitter_figures(first_low, JITTER_PERIODS, mean_ns, period_ps, high_ps, low_ps);
        check("jitter low mean period", near(mean_ns, 411.368421053, PERIOD_TOLERANCE_PCT / 100.0),
              $sformatf("%.6f ns, expected 411.368421 ns", mean_ns));
        check("jitter low period rms", near(period_ps, 275.18176, JITTER_TOLERANCE),
              $sformatf("%.2f ps over %0d periods, expected 275.18 ps", period_ps, JITTER_PERIODS));
        check("jitter low high-time rms", near(high_ps, 153.29710, JITTER_TOLERANCE),
              $sformatf("%.2f ps, expected 153.30 ps (side a)", high_ps));
        check("jitter low low-time rms", near(low_ps, 127.37739, JITTER_TOLERANCE),
              $sformatf("%.2f ps, expected 127.38 ps (side b)", low_ps));

        jitter_figures(first_high, JITTER_PERIODS, mean_ns, period_ps, high_ps, low_ps);
        check("jitter high mean period", near(mean_ns, 52.1769230769, PERIOD_TOLERANCE_PCT / 100.0),
              $sformatf("%.6f ns, expected 52.176923 ns", mean_ns));
        check("jitter high period rms", near(period_ps, 63.00794, JITTER_TOLERANCE),
              $sformatf("%.2f ps over %0d periods, expected 63.01 ps", period_ps, JITTER_PERIODS));

        same = count_j[0] == count_j[1];
        for (int k = 0; k < count_j[0] && k < count_j[1]; k++)
            if (edge_j[0][k] != edge_j[1][k]) same = 0;
        check("same seed gives the same edges", same,
              $sformatf("%0d and %0d edges", count_j[0], count_j[1]));
        differ = 0;
        for (int k = 0; k < count_j[0] && k < count_j[2]; k++)
            if (edge_j[0][k] != edge_j[2][k]) differ++;
        check("another seed gives other edges", differ > count_j[0] / 2,
              $sformatf("%0d of %0d edges differ", differ, count_j[0]));
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        #10;
        check("parameters loaded", u_known.loaded && u_jitter.loaded,
              $sformatf("vdd %g V, temp %g C, code %0d", u_known.vdd_v, u_known.temp_c,
                        u_known.code_measured));
        enable_checks();
        known_answer(1'b0,  0, 564.0,          54.2553191);
        known_answer(1'b0, 16, 411.368421053,  50.0767656);
        known_answer(1'b0, 31, 331.216117216,  47.8180089);
        known_answer(1'b1,  0,  63.1277777778, 47.1706416);
        known_answer(1'b1, 16,  44.1641025641, 48.0724570);
        known_answer(1'b1, 31,  34.8983890073, 48.4990099);
        sampling_check();
        jitter_checks();

        if (failures > 0)
            $fatal(1, "jujrc_model_tb: %0d of %0d checks failed", failures, checks);
        $display("jujrc_model_tb: all %0d checks passed", checks);
        $finish;
    end

    initial begin
        #20ms;
        $fatal(1, "jujrc_model_tb: timed out");
    end

endmodule
