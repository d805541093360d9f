`timescale 1ps/1ps

module preset_levels #(
    parameter logic [4:0]  N_INT = 5'd27,
    parameter logic [23:0] FRAC = 24'd2254438,
    parameter logic [11:0] GAIN = 12'd2408,
    parameter logic [7:0]  TRIM = 8'd128,
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  SCALE = 2'd1,
    parameter logic [23:0] RESIDUE = 24'd0,
    parameter logic        TRACKING = 1'b1
);

    logic [31:0] dout;

    // rst_n high, every clock still
    lindrel_ctrl_cosim #(
        .N_INT(N_INT), .FRAC(FRAC), .GAIN(GAIN), .TRIM(TRIM), .BAND(BAND), .SCALE(SCALE),
        .RESIDUE(RESIDUE), .TRACKING(TRACKING), .PFD_RELEASE(64'd1000000)
    ) wrapper (
        .din(6'b000010),
        .dout(dout)
    );

    // read after the preset's reset pulse at 1 to 2 ps
    initial begin
        #100;
        $display("levels p=%0d dtc_code=%0d trim=%0d band=%0d scale=%0d", wrapper.p,
                 wrapper.dtc_code, wrapper.trim, wrapper.band, wrapper.scale);
        $finish;
    end

endmodule
