// -----------------------------------------------------------------------------
// model_params.sv   parameter file reader of the real-number model
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

package model_params;

    localparam int PHASES     = 8;
    localparam int TRIM_BITS  = 6;
    localparam int MAX_POINTS = 16;

    // -------------------------------------------------------------------------
    // Values
    // -------------------------------------------------------------------------

    // ring, DAC and reference
    real ref_mhz;
    real ref_present;
    int  dac_points;
    real dac_code        [MAX_POINTS];
    real dac_mhz         [MAX_POINTS];
    real kp_mhz;
    real node_offset_ps  [PHASES];
    real trim_bit_ps     [PHASES * TRIM_BITS];
    real trim_share      [PHASES];

    // calibration path
    real mux_a_ps        [PHASES];
    real mux_b_ps        [PHASES];
    real mux_c_ps        [PHASES];
    int  dcdl_points;
    real dcdl_code       [MAX_POINTS];
    real dcdl_ps         [MAX_POINTS];
    real pll_offset_ps;
    real dll_offset_ps;
    real bbpd_resolve_ps;

    // data path, read only where the data path is checked
    real   vdrv;
    real   drv_ohm;
    real   drv_edge_ps;
    real   z0_ohm;
    real   line_delay_ps;
    real   line_tau_ps;
    string channel_file;
    bit    has_channel_file;

    bit loaded;

    // -------------------------------------------------------------------------
    // Name table
    // -------------------------------------------------------------------------
    // Every value has a slot in one flat table, so that presence can be
    // checked per name and per index (Icarus has no associative arrays).

    localparam int NAMES = 24;
    localparam int SLOTS = 192;

    real store [SLOTS];
    bit  seen  [SLOTS];

    function automatic string name_of(int n);
        case (n)
            0:  return "ref_mhz";
            1:  return "ref_present";
            2:  return "dac_points";
            3:  return "dac_code";
            4:  return "dac_mhz";
            5:  return "kp_mhz";
            6:  return "node_offset_ps";
            7:  return "trim_bit_ps";
            8:  return "mux_a_ps";
            9:  return "mux_b_ps";
            10: return "mux_c_ps";
            11: return "dcdl_points";
            12: return "dcdl_code";
            13: return "dcdl_ps";
            14: return "pll_offset_ps";
            15: return "dll_offset_ps";
            16: return "bbpd_resolve_ps";
            17: return "vdrv";
            18: return "drv_ohm";
            19: return "drv_edge_ps";
            20: return "z0_ohm";
            21: return "line_delay_ps";
            22: return "line_tau_ps";
            23: return "trim_share";
            default: return "";
        endcase
    endfunction

    // entries of a name: 0 for a scalar
    function automatic int size_of(int n);
        case (n)
            3, 4, 12, 13:  return MAX_POINTS;
            6, 8, 9, 10,
            23:            return PHASES;
            7:             return PHASES * TRIM_BITS;
            default:       return 0;
        endcase
    endfunction

    function automatic int base_of(int n);
        int base = 0;
        for (int m = 0; m < n; m++)
            base += (size_of(m) == 0) ? 1 : size_of(m);
        return base;
    endfunction

    function automatic int find_name(string name);
        for (int n = 0; n < NAMES; n++)
            if (name == name_of(n)) return n;
        return -1;
    endfunction

    // -------------------------------------------------------------------------
    // Reading
    // -------------------------------------------------------------------------

    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    // index of a name[index] token: -1 for a scalar, -2 when unreadable
    function automatic int index_of(string token);
        int open_at = -1;
        int value   = 0;
        for (int i = 0; i < token.len(); i++)
            if (token[i] == "[") begin
                open_at = i;
                break;
            end
        if (open_at < 0) return -1;
        if (open_at == 0 || token[token.len() - 1] != "]" || open_at + 2 > token.len() - 1)
            return -2;
        for (int i = open_at + 1; i < token.len() - 1; i++) begin
            if (token[i] < "0" || token[i] > "9") return -2;
            value = value * 10 + (token[i] - "0");
        end
        return value;
    endfunction

    function automatic string base_name(string token);
        for (int i = 0; i < token.len(); i++)
            if (token[i] == "[") return token.substr(0, i - 1);
        return token;
    endfunction

    function automatic void take(string path, int line_number, string token, string text);
        string name;
        string rest;
        int    index;
        int    n;
        int    count;
        real   value;

        index = index_of(token);
        name  = base_name(token);
        if (index == -2)
            $fatal(1, "%s:%0d: unreadable name '%s'", path, line_number, token);

        // channel file, the one value that is a path
        if (name == "channel_file" && index < 0) begin
            channel_file     = text;
            has_channel_file = 1;
            return;
        end

        n = find_name(name);
        if (n < 0)
            $fatal(1, "%s:%0d: unknown name '%s'", path, line_number, name);
        if ((size_of(n) == 0) != (index < 0) || index >= size_of(n) && index >= 0)
            $fatal(1, "%s:%0d: '%s' has no entry '%s'", path, line_number, name, token);

        count = $sscanf(text, "%f%s", value, rest);
        if (count != 1)
            $fatal(1, "%s:%0d: value '%s' of %s is not a number", path, line_number, text, token);
        if (seen[base_of(n) + (index < 0 ? 0 : index)])
            $fatal(1, "%s:%0d: %s is given twice", path, line_number, token);

        store[base_of(n) + (index < 0 ? 0 : index)] = value;
        seen[base_of(n) + (index < 0 ? 0 : index)]  = 1;
    endfunction

    function automatic real need(string name, int index = -1);
        int n    = find_name(name);
        int slot = base_of(n) + (index < 0 ? 0 : index);
        if (!seen[slot]) begin
            if (index < 0) $fatal(1, "parameter file: %s is missing", name);
            else           $fatal(1, "parameter file: %s[%0d] is missing", name, index);
        end
        return store[slot];
    endfunction

    function automatic int need_count(string name);
        real value = need(name);
        if (value != $rtoi(value) || value < 2 || value > MAX_POINTS)
            $fatal(1, "parameter file: %s is %g, not a whole number from 2 to %0d",
                   name, value, MAX_POINTS);
        return $rtoi(value);
    endfunction

    // -------------------------------------------------------------------------
    // Load
    // -------------------------------------------------------------------------

    function automatic void load(string path);
        int    fd;
        int    line_number = 0;
        int    count;
        string line;
        string token;
        string text;
        string extra;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
        while ($fgets(line, fd)) begin
            line_number++;
            count = $sscanf(strip_comment(line), "%s %s %s", token, text, extra);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, line);
            take(path, line_number, token, text);
        end
        $fclose(fd);

        // ring, DAC and reference
        ref_mhz     = need("ref_mhz");
        ref_present = need("ref_present");
        kp_mhz      = need("kp_mhz");
        dac_points  = need_count("dac_points");
        for (int i = 0; i < dac_points; i++) begin
            dac_code[i] = need("dac_code", i);
            dac_mhz[i]  = need("dac_mhz", i);
            if (i > 0 && dac_code[i] <= dac_code[i - 1])
                $fatal(1, "parameter file: dac_code does not rise at point %0d", i);
        end
        for (int k = 0; k < PHASES; k++) begin
            node_offset_ps[k] = need("node_offset_ps", k);
            mux_a_ps[k]       = need("mux_a_ps", k);
            mux_b_ps[k]       = need("mux_b_ps", k);
            mux_c_ps[k]       = need("mux_c_ps", k);
        end
        for (int j = 0; j < PHASES * TRIM_BITS; j++)
            trim_bit_ps[j] = need("trim_bit_ps", j);
        for (int d = 0; d < PHASES; d++)
            trim_share[d] = need("trim_share", d);
        if (trim_share[0] != 1.0)
            $fatal(1, "parameter file: trim_share[0] must be 1, the bank's own node");
        if (ref_mhz <= 0) $fatal(1, "parameter file: ref_mhz must be positive");

        // delay line and detectors
        dcdl_points = need_count("dcdl_points");
        for (int i = 0; i < dcdl_points; i++) begin
            dcdl_code[i] = need("dcdl_code", i);
            dcdl_ps[i]   = need("dcdl_ps", i);
            if (i > 0 && dcdl_code[i] <= dcdl_code[i - 1])
                $fatal(1, "parameter file: dcdl_code does not rise at point %0d", i);
        end
        pll_offset_ps   = need("pll_offset_ps");
        dll_offset_ps   = need("dll_offset_ps");
        bbpd_resolve_ps = need("bbpd_resolve_ps");

        loaded = 1;
    endfunction

    // data path values, fatal when absent
    function automatic void load_data_path();
        vdrv          = need("vdrv");
        drv_ohm       = need("drv_ohm");
        drv_edge_ps   = need("drv_edge_ps");
        z0_ohm        = need("z0_ohm");
        line_delay_ps = need("line_delay_ps");
        line_tau_ps   = need("line_tau_ps");
    endfunction

    // -------------------------------------------------------------------------
    // Tables
    // -------------------------------------------------------------------------

    // f(code) at p = 0, linear between points and beyond the ends
    function automatic real dac_table_mhz(real code);
        int i = 0;
        while (i < dac_points - 2 && code > dac_code[i + 1]) i++;
        return dac_mhz[i] + (dac_mhz[i + 1] - dac_mhz[i])
               * (code - dac_code[i]) / (dac_code[i + 1] - dac_code[i]);
    endfunction

    // line delay at code, linear between points and beyond the ends
    function automatic real dcdl_table_ps(real code);
        int i = 0;
        while (i < dcdl_points - 2 && code > dcdl_code[i + 1]) i++;
        return dcdl_ps[i] + (dcdl_ps[i + 1] - dcdl_ps[i])
               * (code - dcdl_code[i]) / (dcdl_code[i + 1] - dcdl_code[i]);
    endfunction

endpackage
