`timescale 1fs/1fs

module model_arith_tb;

    import lindrel_model_pkg::*;

    real      current_a = 0.0;
    real      conductance_s = 0.0;
    real      source_v = 0.0;
    logic     changed = 1'b0;
    segment_t segment;
    logic     segment_changed;

    model_filter filter (.*);

    task automatic print_at(real t);
        #((t - now_s()) * FEMTO);
        $display("t %.9e vctrl %.9e zero %.9e area %.9e", now_s(), segment_vctrl(segment, now_s()),
                 segment_zero(segment, now_s()), segment_area(segment, now_s()));
    endtask

    initial begin
        string mode;
        string path;
        real amps;
        real siemens;
        real volts;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode");

        if (mode == "load") begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "no +params");
            load(path);
            $display("loaded bands %0d points %0d code255 %.6e", BANDS, band_points[15],
                     dtc_delay_s[255]);

        end else if (mode == "pump") begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "no +params");
            load(path);
            for (int k = 0; k <= 30; k++) begin
                volts = 0.1 * k;
                $display("v %.3f up %.9e dn %.9e", volts, pump_current(3, volts, 1'b1),
                         pump_current(3, volts, 1'b0));
            end

        end else if (mode == "filter") begin
            // one step of the inputs at 1 ns from rest at 0 V, printed every 5 ns to 100 ns
            void'($value$plusargs("r=%f", filter_r_ohm));
            void'($value$plusargs("c1=%f", filter_c1_f));
            void'($value$plusargs("c2=%f", filter_c2_f));
            void'($value$plusargs("i=%f", amps));
            void'($value$plusargs("g=%f", siemens));
            void'($value$plusargs("vs=%f", volts));
            loaded = 1'b1;
            #(1.0e-9 * FEMTO);
            current_a = amps;
            conductance_s = siemens;
            source_v = volts;
            changed = !changed;
            for (int k = 1; k <= 20; k++)
                print_at(1.0e-9 + 5.0e-9 * k);

        end else
            $fatal(1, "unknown mode %s", mode);
        $finish;
    end

endmodule
