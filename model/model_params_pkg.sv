`timescale 1ps / 1fs

package model_params_pkg;

    localparam int BANDS = 32;
    localparam int STAGES = 16;
    localparam int FINE_BITS = 7;
    localparam int SUB_BITS = 4;
    localparam int KEYS = 22;
    localparam int MAX_WORDS = 40;

    string corner;
    real   vdd_fit;
    real   temp_fit;
    real   dco_period_fine0_ps [BANDS];
    real   dco_period_fine127_ps [BANDS];
    real   dco_fine_weights [FINE_BITS];
    real   dco_fine_curvature;
    real   dco_sub_weights [SUB_BITS];
    real   dco_supply_slope;
    real   dco_temp_slope;
    real   dco_start_cycles;
    real   divider_delay_ps;
    real   refbuf_delay_ps;
    real   tdc_thresholds_ps [STAGES];
    real   tdc_early_ps;
    real   tdc_splits_ps [STAGES];
    real   tdc_early_split_ps;
    bit    retime_rising;
    real   retime_delay_ps;
    real   outdrv_delay_ps;
    real   fit_fmin_hz;
    real   fit_fmax_hz;

    string params_path;
    bit    loaded = 1'b0;
    int    errors = 0;

    // every model reports through here, so one count covers the whole top
    task automatic model_error(input string message);
        errors++;
        $error("%s", message);
    endtask

    function automatic int key_index(input string key);
        if (key == "corner") return 0;
        if (key == "vdd") return 1;
        if (key == "temp") return 2;
        if (key == "dco_period_fine0_ps") return 3;
        if (key == "dco_period_fine127_ps") return 4;
        if (key == "dco_supply_slope") return 5;
        if (key == "dco_temp_slope") return 6;
        if (key == "dco_start_cycles") return 7;
        if (key == "divider_delay_ps") return 8;
        if (key == "refbuf_delay_ps") return 9;
        if (key == "tdc_thresholds_ps") return 10;
        if (key == "tdc_early_ps") return 11;
        if (key == "retime_delay_ps") return 12;
        if (key == "outdrv_delay_ps") return 13;
        if (key == "fit_fmin_hz") return 14;
        if (key == "fit_fmax_hz") return 15;
        if (key == "dco_fine_weights") return 16;
        if (key == "dco_fine_curvature") return 17;
        if (key == "retime_edge") return 18;
        if (key == "dco_sub_weights") return 19;
        if (key == "tdc_splits_ps") return 20;
        if (key == "tdc_early_split_ps") return 21;
        return -1;
    endfunction

    function automatic string key_name(input int index);
        case (index)
            0: return "corner";
            1: return "vdd";
            2: return "temp";
            3: return "dco_period_fine0_ps";
            4: return "dco_period_fine127_ps";
            5: return "dco_supply_slope";
            6: return "dco_temp_slope";
            7: return "dco_start_cycles";
            8: return "divider_delay_ps";
            9: return "refbuf_delay_ps";
            10: return "tdc_thresholds_ps";
            11: return "tdc_early_ps";
            12: return "retime_delay_ps";
            13: return "outdrv_delay_ps";
            14: return "fit_fmin_hz";
            15: return "fit_fmax_hz";
            16: return "dco_fine_weights";
            17: return "dco_fine_curvature";
            19: return "dco_sub_weights";
            20: return "tdc_splits_ps";
            21: return "tdc_early_split_ps";
            default: return "retime_edge";
        endcase
    endfunction

    function automatic int key_width(input int index);
        if (index == 3 || index == 4) return BANDS;
        if (index == 10 || index == 20) return STAGES;
        if (index == 16) return FINE_BITS;
        if (index == 19) return SUB_BITS;
        return 1;
    endfunction

    function automatic bit is_space(input byte character);
        return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= 8'h30 && character <= 8'h39;
    endfunction

    // plain decimal or exponent notation; atoreal alone would take "1.5x" as 1.5
    function automatic bit is_number(input string text);
        int position;
        int digits;

        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_word(input string text);
        for (int position = 0; position < text.len(); position++)
            if (!(is_digit(text[position]) || (text[position] >= "a" && text[position] <= "z")
                  || (text[position] >= "A" && text[position] <= "Z") || text[position] == "_"))
                return 1'b0;
        return text.len() > 0;
    endfunction

    task automatic store(input int index, input int position, input real value);
        case (index)
            1: vdd_fit = value;
            2: temp_fit = value;
            3: dco_period_fine0_ps[position] = value;
            4: dco_period_fine127_ps[position] = value;
            5: dco_supply_slope = value;
            6: dco_temp_slope = value;
            7: dco_start_cycles = value;
            8: divider_delay_ps = value;
            9: refbuf_delay_ps = value;
            10: tdc_thresholds_ps[position] = value;
            11: tdc_early_ps = value;
            12: retime_delay_ps = value;
            13: outdrv_delay_ps = value;
            14: fit_fmin_hz = value;
            15: fit_fmax_hz = value;
            16: dco_fine_weights[position] = value;
            19: dco_sub_weights[position] = value;
            20: tdc_splits_ps[position] = value;
            21: tdc_early_split_ps = value;
            default: dco_fine_curvature = value;
        endcase
    endtask

    task automatic check_values();
        real lower;

        for (int band = 0; band < BANDS; band++) begin
            if (!(dco_period_fine0_ps[band] > 0.0))
                $fatal(1, "model parameters %s: dco_period_fine0_ps of band %0d is not positive", params_path, band);
            if (!(dco_period_fine127_ps[band] > dco_period_fine0_ps[band]))
                $fatal(1, "model parameters %s: band %0d is not slower at fine 127 than at fine 0", params_path, band);
        end
        lower = 0.0;
        for (int bit_index = 0; bit_index < FINE_BITS; bit_index++) begin
            if (!(dco_fine_weights[bit_index] > lower))
                $fatal(1, "model parameters %s: dco_fine_weights of bit %0d is not above the bits below it", params_path,
                       bit_index);
            lower += dco_fine_weights[bit_index];
        end
        if (lower < 126.99 || lower > 127.01)
            $fatal(1, "model parameters %s: dco_fine_weights add up to %0.4f, not 127", params_path, lower);
        lower = 0.0;
        for (int bit_index = 0; bit_index < SUB_BITS; bit_index++) begin
            if (!(dco_sub_weights[bit_index] > 0.0))
                $fatal(1, "model parameters %s: dco_sub_weights of bit %0d is not positive", params_path, bit_index);
            lower += dco_sub_weights[bit_index];
        end
        if (lower > 5.0)
            $fatal(1, "model parameters %s: dco_sub_weights add up to %0.4f fine codes, more than 5", params_path,
                   lower);
        if (!(dco_fine_curvature > -0.1 && dco_fine_curvature < 0.1))
            $fatal(1, "model parameters %s: dco_fine_curvature %0.4f is outside -0.1 to 0.1", params_path,
                   dco_fine_curvature);
        for (int stage = 1; stage < STAGES; stage++)
            if (tdc_thresholds_ps[stage] < tdc_thresholds_ps[stage - 1])
                $fatal(1, "model parameters %s: tdc_thresholds_ps are not ascending at stage %0d", params_path, stage);
        if (!(tdc_thresholds_ps[STAGES - 1] > tdc_thresholds_ps[0]))
            $fatal(1, "model parameters %s: tdc_thresholds_ps span no time", params_path);
        for (int stage = 1; stage < STAGES; stage++)
            if (tdc_threshold_ps(stage, 1'b0) < tdc_threshold_ps(stage - 1, 1'b0)
                || tdc_threshold_ps(stage, 1'b1) < tdc_threshold_ps(stage - 1, 1'b1))
                $fatal(1, "model parameters %s: tdc_splits_ps leave the thresholds of one side not ascending at stage %0d",
                       params_path, stage);
        if (dco_start_cycles < 0.0 || divider_delay_ps < 0.0 || refbuf_delay_ps < 0.0
            || retime_delay_ps < 0.0 || outdrv_delay_ps < 0.0)
            $fatal(1, "model parameters %s: a delay or dco_start_cycles is negative", params_path);
        if (!(fit_fmin_hz > 0.0 && fit_fmax_hz > fit_fmin_hz))
            $fatal(1, "model parameters %s: fit_fmin_hz and fit_fmax_hz give no range", params_path);
    endtask

    // reads +model_params=PATH once; every key is required exactly once
    task automatic load_model_params();
        string line;
        string key;
        string word;
        string words [MAX_WORDS];
        bit    seen [KEYS];
        int    file;
        int    line_number;
        int    count;
        int    index;
        int    position;
        int    start;
        int    length;

        if (loaded)
            return;
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "model parameters: no +model_params=PATH given");
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "model parameters: can't open %s", params_path);
        for (int k = 0; k < KEYS; k++)
            seen[k] = 1'b0;
        line_number = 0;

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            // split into words up to a comment
            count = 0;
            position = 0;
            length = line.len();
            for (int k = 0; k < length; k++)
                if (line[k] == "#") begin
                    length = k;
                    break;
                end
            while (position < length) begin
                while (position < length && is_space(line[position]))
                    position++;
                if (position >= length)
                    break;
                start = position;
                while (position < length && !is_space(line[position]))
                    position++;
                if (count == MAX_WORDS)
                    $fatal(1, "model parameters %s:%0d: too many values", params_path, line_number);
                words[count] = line.substr(start, position - 1);
                count++;
            end
            if (count == 0)
                continue;

            key = words[0];
            index = key_index(key);
            if (index < 0)
                $fatal(1, "model parameters %s:%0d: unknown key %s", params_path, line_number, key);
            if (seen[index])
                $fatal(1, "model parameters %s:%0d: repeated key %s", params_path, line_number, key);
            seen[index] = 1'b1;
            if (count - 1 != key_width(index))
                $fatal(1, "model parameters %s:%0d: %s takes %0d values, found %0d", params_path, line_number,
                       key, key_width(index), count - 1);

            if (index == 0) begin
                if (!is_word(words[1]))
                    $fatal(1, "model parameters %s:%0d: garbled corner %s", params_path, line_number, words[1]);
                corner = words[1];
            end else if (index == 18) begin
                word = words[1];
                if (word != "falling" && word != "rising")
                    $fatal(1, "model parameters %s:%0d: retime_edge is %s, not falling or rising", params_path,
                           line_number, word);
                retime_rising = word == "rising";
            end else begin
                // a method call on an element of a string array crashes Icarus 13, so each word is copied
                for (int k = 1; k < count; k++) begin
                    word = words[k];
                    if (!is_number(word))
                        $fatal(1, "model parameters %s:%0d: garbled value %s of %s", params_path, line_number,
                               word, key);
                    store(index, k - 1, word.atoreal());
                end
            end
        end
        $fclose(file);

        for (int k = 0; k < KEYS; k++)
            if (!seen[k])
                $fatal(1, "model parameters %s: missing key %s", params_path, key_name(k));
        check_values();
        loaded = 1'b1;
    endtask

    // a TDC flop switches at its threshold from below when its previous bit was 0 and from above when it
    // was 1; the fit gives the middle of the two and their split
    function automatic real tdc_threshold_ps(input int stage, input bit previous);
        return tdc_thresholds_ps[stage] + (previous ? -0.5 : 0.5) * tdc_splits_ps[stage];
    endfunction

    function automatic real tdc_early_threshold_ps(input bit previous);
        return tdc_early_ps + (previous ? -0.5 : 0.5) * tdc_early_split_ps;
    endfunction

    // each fine bit switches in its own share of the bank's load, the sub-LSB bits their weights in fine
    // codes, and the period bends a little with the load
    function automatic real dco_period_ps(input int band, input int fine, input int fine_sub, input real vdd,
                                          input real temp);
        real share;
        real total;
        real period;

        share = 0.0;
        total = 0.0;
        for (int bit_index = 0; bit_index < FINE_BITS; bit_index++) begin
            total += dco_fine_weights[bit_index];
            if (fine[bit_index])
                share += dco_fine_weights[bit_index];
        end
        for (int bit_index = 0; bit_index < SUB_BITS; bit_index++)
            if (fine_sub[bit_index])
                share += dco_sub_weights[bit_index];
        share = share / total;
        period = dco_period_fine0_ps[band] + (dco_period_fine127_ps[band] - dco_period_fine0_ps[band])
                 * (share + dco_fine_curvature * share * (1.0 - share));
        return period * (1.0 + dco_supply_slope * (vdd - vdd_fit) + dco_temp_slope * (temp - temp_fit));
    endfunction

endpackage
