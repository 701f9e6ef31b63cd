// ------------------------------------------------------------------------------
// jujrc_model_run.sv  command-line run of the jujrc model
// ------------------------------------------------------------------------------

// vvp of Icarus 13 exits with status 0 after $error or $finish(1), so every
// error ends in $fatal.

`timescale 1ns/1fs

module jujrc_model_run;

    localparam real EN_RISE_NS = 10.0;
    localparam real S_PER_NS = 1.0e-9;

    logic       en = 1'b0;
    logic       range_sel = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       clk;

    jujrc_model u_model (.en(en), .range(range_sel), .trim(trim), .clk(clk));

    string params_file, edges_file;
    int    periods = 1000;
    int    edges_fd = 0;
    int    rises = 0;
    real   first_rise, last_rise, high_ns;
    bit    running = 0;

    // a decimal plusarg +name=N with min <= N <= max, or the default
    function automatic int int_plusarg(string name, int fallback, int min, int max);
        string text;
        int    value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if (text.len() == 0 || text.len() > 9)
            $fatal(1, "jujrc_model_run: +%s=%s is not an integer %0d to %0d", name, text, min, max);
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                $fatal(1, "jujrc_model_run: +%s=%s is not an integer %0d to %0d",
                       name, text, min, max);
        value = text.atoi();
        if (value < min || value > max)
            $fatal(1, "jujrc_model_run: +%s=%s is not an integer %0d to %0d", name, text, min, max);
        return value;
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "jujrc_model_run: +params=FILE is required");
        range_sel = int_plusarg("range", 0, 0, 1);
        trim = int_plusarg("code", 16, 0, 31);
        periods = int_plusarg("periods", 1000, 1, 100000000);
        void'(int_plusarg("seed", 1, 0, 2147483647));   // read by the model, checked here
        if ($value$plusargs("edges=%s", edges_file)) begin
            edges_fd = $fopen(edges_file, "w");
            if (edges_fd == 0)
                $fatal(1, "jujrc_model_run: %s: cannot write the edges file", edges_file);
        end
        #(EN_RISE_NS);
        running = 1;
        en = 1'b1;
    end

    always @(clk) begin
        if (running && clk === 1'b1) begin
            if (edges_fd != 0) $fwrite(edges_fd, "rise %.15e\n", $realtime * S_PER_NS);
            if (rises == 0) begin
                first_rise = $realtime;
                high_ns = 0.0;
            end
            last_rise = $realtime;
            rises++;
            if (rises == periods + 1) finish_run();
        end else if (running && clk === 1'b0 && rises > 0) begin
            if (edges_fd != 0) $fwrite(edges_fd, "fall %.15e\n", $realtime * S_PER_NS);
            high_ns += $realtime - last_rise;
        end
    end

    task automatic finish_run();
        real span_ns;
        span_ns = last_rise - first_rise;
        if (edges_fd != 0) $fclose(edges_fd);
        $display("model_f_hz = %.12e", periods / (span_ns * S_PER_NS));
        $display("model_duty_pct = %.9f", 100.0 * high_ns / span_ns);
        $display("model_periods = %0d", periods);
        $display("model_span_s = %.15e", span_ns * S_PER_NS);
        $finish;
    endtask

endmodule
