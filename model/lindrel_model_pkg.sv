`timescale 1fs/1fs

package lindrel_model_pkg;

    localparam int BANDS = 16;
    localparam int MAX_POINTS = 64;
    localparam int CODES = 256;
    localparam int SCALES = 4;
    localparam real FEMTO = 1.0e15;

    // vctrl(t) = a + b dt + c1 exp(l1 dt) + c2 exp(l2 dt), and the zero node alike
    typedef struct {
        real t0;
        real a;
        real b;
        real c1;
        real l1;
        real c2;
        real l2;
        real zero_a;
        real zero_b;
        real zero_c1;
        real zero_c2;
    } segment_t;

    // corner
    real avdd_v;
    real vcore_v;
    real temp_c;
    real f_ref_hz;

    // oscillator
    real window_low_v;
    real window_high_v;
    real precharge_v;
    int  band_points [BANDS];
    real band_vctrl_v [BANDS][MAX_POINTS];
    real band_freq_hz [BANDS][MAX_POINTS];
    real push_avdd_hz_per_v;
    real push_vcore_hz_per_v;

    // divider
    real divider_latency_s;
    real divider_push_s_per_v;

    // dtc
    real dtc_delay_s [CODES];
    real dtc_push_s_per_v;

    // reference buffer
    real ref_delay_s;
    real ref_push_s_per_v;

    // pfd and sampler
    real reset_width_s;
    real sampler_offset_s;
    real trim_step_s;
    int  trim_zero_code;

    // pump
    int  pump_points;
    real pump_vctrl_v [MAX_POINTS];
    real pump_up_a [SCALES][MAX_POINTS];
    real pump_dn_a [SCALES][MAX_POINTS];
    real leak_standby_a;

    // filter
    real filter_r_ohm;
    real filter_c1_f;
    real filter_c2_f;

    // the characterisation does not measure the precharge divider and the discharge switch, so
    // their resistances are read off the cp netlist: 4.8 k and 14.8 k divider legs, hv switch
    real precharge_ohm = 3.6e3;
    real discharge_ohm = 3.0e3;

    // the window detector and the sampler decide this long after the later edge
    real window_limit_s = 0.5e-9;
    real decision_delay_s = 1.0e-9;

    // supply ripple, amplitude in volts, from ripple_start_s on
    real ripple_avdd_v = 0.0;
    real ripple_vcore_v = 0.0;
    real ripple_hz = 100.0e3;
    real ripple_start_s = 0.0;

    bit loaded = 1'b0;

    function automatic real now_s();
        return $realtime / FEMTO;
    endfunction

    function automatic real ripple_wave(real t);
        if (t <= ripple_start_s)
            return 0.0;
        return $sin(2.0 * 3.14159265358979323846 * ripple_hz * (t - ripple_start_s));
    endfunction

    // integral of the ripple wave from t0 to t1
    function automatic real ripple_area(real t0, real t1);
        real w;
        real a;
        real b;
        w = 2.0 * 3.14159265358979323846 * ripple_hz;
        a = t0 > ripple_start_s ? t0 : ripple_start_s;
        b = t1 > ripple_start_s ? t1 : ripple_start_s;
        return ($cos(w * (a - ripple_start_s)) - $cos(w * (b - ripple_start_s))) / w;
    endfunction

    function automatic real avdd_at(real t);
        return avdd_v + ripple_avdd_v * ripple_wave(t);
    endfunction

    function automatic real vcore_at(real t);
        return vcore_v + ripple_vcore_v * ripple_wave(t);
    endfunction

    // a band loaded without points is one whose ring does not run at full swing
    function automatic bit band_runs(int band);
        return band_points[band] >= 2;
    endfunction

    // tuning curve of a band, flat outside the measured points
    function automatic int tuning_segment(int band, real v);
        int last;
        last = band_points[band] - 1;
        for (int i = 0; i < last; i++)
            if (v < band_vctrl_v[band][i + 1])
                return i;
        return last - 1;
    endfunction

    function automatic real tuning_frequency(int band, real v);
        int i;
        int last;
        if (!band_runs(band))
            return 0.0;
        last = band_points[band] - 1;
        if (v <= band_vctrl_v[band][0])
            return band_freq_hz[band][0];
        if (v >= band_vctrl_v[band][last])
            return band_freq_hz[band][last];
        i = tuning_segment(band, v);
        return band_freq_hz[band][i] + (v - band_vctrl_v[band][i])
               * (band_freq_hz[band][i + 1] - band_freq_hz[band][i])
               / (band_vctrl_v[band][i + 1] - band_vctrl_v[band][i]);
    endfunction

    function automatic real tuning_slope(int band, real v);
        int i;
        int last;
        if (!band_runs(band))
            return 0.0;
        last = band_points[band] - 1;
        if (v <= band_vctrl_v[band][0] || v >= band_vctrl_v[band][last])
            return 0.0;
        i = tuning_segment(band, v);
        return (band_freq_hz[band][i + 1] - band_freq_hz[band][i])
               / (band_vctrl_v[band][i + 1] - band_vctrl_v[band][i]);
    endfunction

    // pump current against vctrl, held at the end values outside the table
    function automatic real pump_table(int scale, real v, bit up);
        int last;
        real span;
        last = pump_points - 1;
        if (v <= pump_vctrl_v[0])
            return up ? pump_up_a[scale][0] : pump_dn_a[scale][0];
        if (v >= pump_vctrl_v[last])
            return up ? pump_up_a[scale][last] : pump_dn_a[scale][last];
        for (int i = 0; i < last; i++)
            if (v < pump_vctrl_v[i + 1]) begin
                span = (v - pump_vctrl_v[i]) / (pump_vctrl_v[i + 1] - pump_vctrl_v[i]);
                if (up)
                    return pump_up_a[scale][i] + span * (pump_up_a[scale][i + 1] - pump_up_a[scale][i]);
                return pump_dn_a[scale][i] + span * (pump_dn_a[scale][i + 1] - pump_dn_a[scale][i]);
            end
        return up ? pump_up_a[scale][last] : pump_dn_a[scale][last];
    endfunction

    // share of the current left at depth x into the rail's headroom, as 1 - x^2, which follows the
    // cp bench's up current above the window within 4% at scales 2 and 3 and 12% at scale 0
    function automatic real rail_share(real x);
        if (x <= 0.0)
            return 1.0;
        if (x >= 1.0)
            return 0.0;
        return 1.0 - x * x;
    endfunction

    // The table ends at the window top and the up source runs out of headroom at avdd, so the up
    // current falls to zero over the span between them. The dn current is taken to fall to zero
    // at vss over a span of the same size. Held flat, the currents drove vctrl far past the rails.
    function automatic real pump_current(int scale, real v, bit up);
        real headroom;
        headroom = avdd_v - pump_vctrl_v[pump_points - 1];
        if (headroom < 1.0e-3)
            headroom = 1.0e-3;
        if (up)
            return pump_table(scale, v, 1'b1)
                   * rail_share((v - pump_vctrl_v[pump_points - 1]) / headroom);
        return pump_table(scale, v, 1'b0) * rail_share((headroom - v) / headroom);
    endfunction

    // filter trajectory
    function automatic real exp_or_zero(real l, real dt);
        return l == 0.0 ? 0.0 : $exp(l * dt);
    endfunction

    function automatic real segment_vctrl(segment_t s, real t);
        real dt;
        dt = t - s.t0;
        return s.a + s.b * dt + s.c1 * exp_or_zero(s.l1, dt) + s.c2 * exp_or_zero(s.l2, dt);
    endfunction

    function automatic real segment_zero(segment_t s, real t);
        real dt;
        dt = t - s.t0;
        return s.zero_a + s.zero_b * dt + s.zero_c1 * exp_or_zero(s.l1, dt)
               + s.zero_c2 * exp_or_zero(s.l2, dt);
    endfunction

    // integral of vctrl from s.t0 to t
    function automatic real segment_area(segment_t s, real t);
        real dt;
        real area;
        dt = t - s.t0;
        area = s.a * dt + 0.5 * s.b * dt * dt;
        if (s.l1 != 0.0)
            area += s.c1 * ($exp(s.l1 * dt) - 1.0) / s.l1;
        if (s.l2 != 0.0)
            area += s.c2 * ($exp(s.l2 * dt) - 1.0) / s.l2;
        return area;
    endfunction

    // parameter file: one record a line, "name count value...", written by model/harness.py
    int seen [string];

    // name is prefix, a decimal index below limit, then suffix
    function automatic bit indexed(string name, string prefix, string suffix, int limit,
                                   output int number);
        string digits;
        int middle;
        number = -1;
        middle = name.len() - prefix.len() - suffix.len();
        if (middle < 1 || middle > 3)
            return 1'b0;
        if (name.substr(0, prefix.len() - 1) != prefix
            || name.substr(name.len() - suffix.len(), name.len() - 1) != suffix)
            return 1'b0;
        digits = name.substr(prefix.len(), prefix.len() + middle - 1);
        for (int i = 0; i < middle; i++)
            if (digits[i] < "0" || digits[i] > "9")
                return 1'b0;
        number = digits.atoi();
        return number < limit;
    endfunction

    function automatic void store(string name, int index, real value);
        int band;
        int scale;
        if (name == "avdd_v") avdd_v = value;
        else if (name == "vcore_v") vcore_v = value;
        else if (name == "temp_c") temp_c = value;
        else if (name == "f_ref_hz") f_ref_hz = value;
        else if (name == "window_low_v") window_low_v = value;
        else if (name == "window_high_v") window_high_v = value;
        else if (name == "precharge_v") precharge_v = value;
        else if (name == "push_avdd_hz_per_v") push_avdd_hz_per_v = value;
        else if (name == "push_vcore_hz_per_v") push_vcore_hz_per_v = value;
        else if (name == "divider_latency_s") divider_latency_s = value;
        else if (name == "divider_push_s_per_v") divider_push_s_per_v = value;
        else if (name == "dtc_delay_s") dtc_delay_s[index] = value;
        else if (name == "dtc_push_s_per_v") dtc_push_s_per_v = value;
        else if (name == "ref_delay_s") ref_delay_s = value;
        else if (name == "ref_push_s_per_v") ref_push_s_per_v = value;
        else if (name == "reset_width_s") reset_width_s = value;
        else if (name == "sampler_offset_s") sampler_offset_s = value;
        else if (name == "trim_step_s") trim_step_s = value;
        else if (name == "trim_zero_code") trim_zero_code = int'(value);
        else if (name == "pump_vctrl_v") pump_vctrl_v[index] = value;
        else if (name == "leak_standby_a") leak_standby_a = value;
        else if (name == "filter_r_ohm") filter_r_ohm = value;
        else if (name == "filter_c1_f") filter_c1_f = value;
        else if (name == "filter_c2_f") filter_c2_f = value;
        else if (indexed(name, "band", "_vctrl_v", BANDS, band))
            band_vctrl_v[band][index] = value;
        else if (indexed(name, "band", "_freq_hz", BANDS, band))
            band_freq_hz[band][index] = value;
        else if (indexed(name, "pump_up", "_a", SCALES, scale))
            pump_up_a[scale][index] = value;
        else if (indexed(name, "pump_dn", "_a", SCALES, scale))
            pump_dn_a[scale][index] = value;
        else
            $fatal(1, "model parameters: unknown record %s", name);
    endfunction

    function automatic int expected_count(string name);
        int number;
        if (name == "dtc_delay_s")
            return CODES;
        if (name == "pump_vctrl_v" || indexed(name, "pump_up", "_a", SCALES, number)
            || indexed(name, "pump_dn", "_a", SCALES, number))
            return pump_points;
        // one test a statement, because Verilator evaluated both sides of an "or" of these
        // calls and the second left number at -1, which read band 0's count for every band
        if (indexed(name, "band", "_vctrl_v", BANDS, number))
            return band_points[number];
        if (indexed(name, "band", "_freq_hz", BANDS, number))
            return band_points[number];
        return 1;
    endfunction

    function automatic void load(string path);
        int file;
        int count;
        int items;
        real value;
        string name;
        string scalars [$];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);

        // point counts come first, so every array record can be checked against them
        items = $fscanf(file, "%s %d", name, count);
        if (items != 2 || name != "band_points" || count != BANDS)
            $fatal(1, "model parameters: %s must open with band_points %0d", path, BANDS);
        for (int band = 0; band < BANDS; band++) begin
            items = $fscanf(file, "%d", band_points[band]);
            if (items != 1 || band_points[band] == 1 || band_points[band] < 0
                || band_points[band] > MAX_POINTS)
                $fatal(1, "model parameters: bad point count for band %0d", band);
        end
        items = $fscanf(file, "%s %d", name, count);
        if (items != 2 || name != "pump_points" || count != 1)
            $fatal(1, "model parameters: pump_points must follow band_points");
        items = $fscanf(file, "%d", pump_points);
        if (items != 1 || pump_points < 2 || pump_points > MAX_POINTS)
            $fatal(1, "model parameters: bad pump point count");

        while (!$feof(file)) begin
            items = $fscanf(file, "%s %d", name, count);
            if (items <= 0)
                break;
            if (items != 2)
                $fatal(1, "model parameters: unreadable record after %0d records", seen.size());
            if (seen.exists(name))
                $fatal(1, "model parameters: %s given twice", name);
            if (count != expected_count(name))
                $fatal(1, "model parameters: %s has %0d values, %0d expected", name, count,
                       expected_count(name));
            for (int index = 0; index < count; index++) begin
                items = $fscanf(file, "%f", value);
                if (items != 1)
                    $fatal(1, "model parameters: %s value %0d is not a number", name, index);
                store(name, index, value);
            end
            seen[name] = count;
        end
        $fclose(file);

        scalars = '{"avdd_v", "vcore_v", "temp_c", "f_ref_hz", "window_low_v", "window_high_v",
                    "precharge_v", "push_avdd_hz_per_v", "push_vcore_hz_per_v",
                    "divider_latency_s", "divider_push_s_per_v", "dtc_delay_s",
                    "dtc_push_s_per_v", "ref_delay_s", "ref_push_s_per_v", "reset_width_s",
                    "sampler_offset_s", "trim_step_s", "trim_zero_code", "pump_vctrl_v",
                    "leak_standby_a", "filter_r_ohm", "filter_c1_f", "filter_c2_f"};
        for (int band = 0; band < BANDS; band++) begin
            scalars.push_back($sformatf("band%0d_vctrl_v", band));
            scalars.push_back($sformatf("band%0d_freq_hz", band));
        end
        for (int scale = 0; scale < SCALES; scale++) begin
            scalars.push_back($sformatf("pump_up%0d_a", scale));
            scalars.push_back($sformatf("pump_dn%0d_a", scale));
        end
        foreach (scalars[i])
            if (!seen.exists(scalars[i]))
                $fatal(1, "model parameters: %s is missing from %s", scalars[i], path);
        loaded = 1'b1;
    endfunction

endpackage
