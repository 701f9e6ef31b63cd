// ------------------------------------------------------------------------------
// jujrc_model.sv  timed real-number model of the jujrc oscillator
// ------------------------------------------------------------------------------

// The jitter is the steady-state estimate from .noise, with no credit taken for
// switched biasing. The parameters come from block benches with static phases,
// so charge that the switching draws from the bias is not in the model, and
// neither is start-up: en rising starts the clk-high half at once.

`timescale 1ns/1fs

module jujrc_model #(
    parameter         PARAMS = "",     // untyped: Icarus 13 cannot override a string-typed
                                       // parameter with a parameter of the parent
    parameter integer SEED   = 1,
    parameter bit     JITTER = 1
) (
    input  logic       en,
    input  logic       range,
    input  logic [4:0] trim,
    output logic       clk
);

    localparam int  RANGES = 2, SIDES = 2, CODES = 32;
    localparam int  SIDE_A = 0, SIDE_B = 1;
    localparam int  SIDE_ITEMS = 3 + 4 * CODES;    // 3 jitter terms; current, cap, td, tg
    localparam int  HEADER = 6;                     // format, vdd, temp, code, two vref
    localparam int  KEYS = HEADER + RANGES * SIDES * SIDE_ITEMS;
    localparam real NS_PER_S = 1.0e9;
    localparam real DEVIATE_SCALE = 1.0e6;         // $dist_normal returns integers

    // --------------------------------------------------------------------------
    // Parameter set (read-only after loading; vdd_v and temp_c describe the corner)
    // --------------------------------------------------------------------------

    string  params_file;
    bit     loaded = 0;
    integer format_version;
    real    vdd_v;
    real    temp_c;
    integer code_measured;                          // code of cap, td and tg
    real    vref_v              [RANGES];
    real    cap_f               [RANGES][SIDES][CODES];
    real    td_s                [RANGES][SIDES][CODES];
    real    tg_s                [RANGES][SIDES][CODES];
    real    jitter_comparator_s [RANGES][SIDES];
    real    jitter_ktc_s        [RANGES][SIDES];
    real    jitter_source_s     [RANGES][SIDES];
    real    current_a           [RANGES][SIDES][CODES];

    integer seed;
    bit     jitter_on;

    // --------------------------------------------------------------------------
    // Equations
    // --------------------------------------------------------------------------

    function automatic real deviate();
        if (!jitter_on)
            return 0.0;
        return $dist_normal(seed, 0, 1000000) / DEVIATE_SCALE;
    endfunction

    // half period of side s in range r at code c, seconds
    function automatic real half_period(int r, int s, int c, real n1, real n2, real np);
        return cap_f[r][s][c] * vref_v[r] / current_a[r][s][c] + td_s[r][s][c] + tg_s[r][s][c]
             + jitter_comparator_s[r][s] * n1 + jitter_ktc_s[r][s] * n2
             + jitter_source_s[r][s] * np;
    endfunction

    // one half: sample range and trim, hold clk for T
    task automatic run_half(int s, real np);
        real n1, n2, t;
        // not $isunknown: Icarus 13 returns 1 for a known concatenation
        if ((^{range, trim}) === 1'bx)
            $fatal(1, "jujrc_model: range or trim is unknown at %0t while en is high", $realtime);
        n1 = deviate();
        n2 = deviate();
        t = half_period(range, s, trim, n1, n2, np);
        if (!(t > 0.0))
            $fatal(1, "jujrc_model: half period %g s of side %s is not positive",
                   t, s == SIDE_A ? "a" : "b");
        clk = (s == SIDE_A);
        #(t * NS_PER_S);
    endtask

    initial begin : oscillator
        clk = 1'b0;
        params_file = PARAMS;
        void'($value$plusargs("params=%s", params_file));
        seed = SEED;
        void'($value$plusargs("seed=%d", seed));
        jitter_on = JITTER && !$test$plusargs("nojitter");
        load_params(params_file);
        forever begin
            clk = 1'b0;
            wait (en === 1'b1);
            fork
                begin : halves
                    forever begin
                        real np;
                        np = deviate();
                        run_half(SIDE_A, np);
                        run_half(SIDE_B, np);
                    end
                end
                begin
                    wait (en !== 1'b1);
                    disable halves;
                end
            join
        end
    end

    // --------------------------------------------------------------------------
    // Parameter file
    // --------------------------------------------------------------------------

    string  key_name  [KEYS];
    real    key_value [KEYS];
    integer key_line  [KEYS];

    // (string literals of different lengths in ?: come out padded in Icarus)
    function automatic string range_name(int r);
        if (r == 0) return "low";
        return "high";
    endfunction

    function automatic string side_key(int r, int s, int item);
        string prefix;
        prefix = $sformatf("%s_%s_", range_name(r), s == SIDE_A ? "a" : "b");
        case (item)
            0: return {prefix, "jitter_comparator_s"};
            1: return {prefix, "jitter_ktc_s"};
            2: return {prefix, "jitter_source_s"};
        endcase
        case ((item - 3) / CODES)
            0: return $sformatf("%scurrent_a_%02d", prefix, (item - 3) % CODES);
            1: return $sformatf("%scap_f_%02d", prefix, (item - 3) % CODES);
            2: return $sformatf("%std_s_%02d", prefix, (item - 3) % CODES);
        endcase
        return $sformatf("%stg_s_%02d", prefix, (item - 3) % CODES);
    endfunction

    function automatic int side_index(int r, int s, int item);
        return HEADER + (r * SIDES + s) * SIDE_ITEMS + item;
    endfunction

    // [+-]digits[.digits] or [+-].digits, then an optional exponent
    function automatic bit is_number(string text);
        int i, n, digits;
        n = text.len();
        i = 0;
        digits = 0;
        if (i < n && (text[i] == "+" || text[i] == "-")) i++;
        while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < n && text[i] == ".") begin
            i++;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < n && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < n && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == n;
    endfunction

    function automatic bit is_integer(string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") return 0;
        return 1;
    endfunction

    function automatic bit is_finite(real x);
        return x == x && x - x == 0.0;
    endfunction

    task automatic fail(string path, int number, string message);
        $fatal(1, "jujrc_model: %s:%0d: %s", path, number, message);
    endtask

    task automatic load_params(string path);
        integer fd, number, fields, index;
        string  line, key, text, extra, name;
        real    x;

        // the key table, in the order of python/jujrc/model.py
        key_name[0] = "format";
        key_name[1] = "vdd_v";
        key_name[2] = "temp_c";
        key_name[3] = "code";
        key_name[4] = "low_vref_v";
        key_name[5] = "high_vref_v";
        for (int r = 0; r < RANGES; r++)
            for (int s = 0; s < SIDES; s++)
                for (int item = 0; item < SIDE_ITEMS; item++)
                    key_name[side_index(r, s, item)] = side_key(r, s, item);
        for (int k = 0; k < KEYS; k++) key_line[k] = 0;

        if (path.len() == 0)
            $fatal(1, "jujrc_model: no parameter file: set PARAMS or give +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "jujrc_model: %s: cannot open the parameter file", path);

        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            key = "";
            text = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", key, text, extra);
            if (fields <= 0) continue;                  // blank line
            if (key.len() > 0 && key[0] == "#") continue;     // comment line
            if (fields != 2)
                fail(path, number, $sformatf("expected <key> <value>, got %0d fields",
                                             fields));
            index = -1;
            for (int k = 0; k < KEYS; k++) begin
                name = key_name[k];
                if (name == key) index = k;
            end
            if (index < 0)
                fail(path, number, {"unknown key ", key});
            if (key_line[index] != 0)
                fail(path, number, $sformatf("duplicate key %s (first at line %0d)",
                                             key, key_line[index]));
            if (index == 0 || index == 3) begin         // format and code
                if (!is_integer(text))
                    fail(path, number, {key, " is not an integer: ", text});
                x = text.atoi();
                if (index == 0 && x != 1.0)
                    fail(path, number, {"format must be 1, got ", text});
                if (index == 3 && (x < 0.0 || x > CODES - 1))
                    fail(path, number, {"code must be an integer 0 to 31, got ", text});
            end else begin
                if (!is_number(text))
                    fail(path, number, {key, " is not a number: ", text});
                x = text.atoreal();
                if (!is_finite(x))
                    fail(path, number, {key, " is not finite: ", text});
                if (index == 2) ;                       // temp_c: any finite value
                else if (index >= HEADER && (index - HEADER) % SIDE_ITEMS <= 2) begin
                    if (!(x >= 0.0))
                        fail(path, number, {key, " must not be negative, got ", text});
                end else if (!(x > 0.0))
                    fail(path, number, {key, " must be positive, got ", text});
            end
            key_value[index] = x;
            key_line[index] = number;
        end
        $fclose(fd);
        for (int k = 0; k < KEYS; k++)
            if (key_line[k] == 0)
                $fatal(1, "jujrc_model: %s: missing key %s", path, key_name[k]);

        format_version = $rtoi(key_value[0]);
        vdd_v          = key_value[1];
        temp_c         = key_value[2];
        code_measured  = $rtoi(key_value[3]);
        vref_v[0]      = key_value[4];
        vref_v[1]      = key_value[5];
        for (int r = 0; r < RANGES; r++)
            for (int s = 0; s < SIDES; s++) begin
                jitter_comparator_s[r][s] = key_value[side_index(r, s, 0)];
                jitter_ktc_s[r][s]        = key_value[side_index(r, s, 1)];
                jitter_source_s[r][s]     = key_value[side_index(r, s, 2)];
                for (int c = 0; c < CODES; c++) begin
                    current_a[r][s][c]    = key_value[side_index(r, s, 3 + c)];
                    cap_f[r][s][c]        = key_value[side_index(r, s, 3 + CODES + c)];
                    td_s[r][s][c]         = key_value[side_index(r, s, 3 + 2 * CODES + c)];
                    tg_s[r][s][c]         = key_value[side_index(r, s, 3 + 3 * CODES + c)];
                end
            end
        loaded = 1;
        if (jitter_on)
            $display("jujrc_model: %s: vdd %g V, temp %g C, code %0d, jitter on, seed %0d",
                     path, vdd_v, temp_c, code_measured, seed);
        else
            $display("jujrc_model: %s: vdd %g V, temp %g C, code %0d, jitter off",
                     path, vdd_v, temp_c, code_measured);
    endtask

endmodule
