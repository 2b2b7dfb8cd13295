`timescale 1ns/1ps

// gain-code thresholds from model.fit.trip_limits over the tt, ss and ff fits
module apb_regs #(
    parameter logic [9:0] LIMIT1 = 10'd354,
    parameter logic [9:0] LIMIT2 = 10'd457,
    parameter logic [9:0] LIMIT3 = 10'd512
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic [4:0]  ratio_strap,
    output logic        restart,
    output logic        band_override,
    output logic        gain_override,
    output logic        track_enable,
    output logic [4:0]  ratio,
    output logic [6:0]  override_band,
    output logic [1:0]  override_gain,
    output logic [7:0]  test_charge,
    output logic [9:0]  limit1,
    output logic [9:0]  limit2,
    output logic [9:0]  limit3,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        tracking,
    input  logic [3:0]  state,
    input  logic [3:0]  fail_state,
    input  logic [15:0] chord_low,
    input  logic [15:0] chord_high,
    input  logic [9:0]  span,
    input  logic [6:0]  band,
    input  logic [1:0]  gain,
    input  logic [15:0] loss_count
);

    localparam logic [5:0] CONTROL = 6'h00, RATIO = 6'h01, OVERRIDE = 6'h02, STATUS = 6'h03,
                           KVCO = 6'h04, BAND = 6'h05, GAIN = 6'h06, LOSS_COUNT = 6'h07,
                           TEST_CHARGE = 6'h08, GAIN_LIMITS = 6'h09;

    logic [5:0]  index;
    logic        mapped;
    logic        setup, access;
    logic        ratio_written;
    logic [4:0]  ratio_value;
    logic [31:0] read_data;
    logic [10:0] chord_low_field, chord_high_field;

    assign index = paddr[7:2];
    assign mapped = paddr[1:0] == 2'd0 && index <= GAIN_LIMITS;
    assign setup = psel && !penable;
    assign access = psel && penable;

    // the strap stands for the RATIO reset value until the first write
    assign ratio = ratio_written ? ratio_value : ratio_strap;

    // chords saturate in their 11-bit fields
    assign chord_low_field = |chord_low[15:11] ? 11'h7ff : chord_low[10:0];
    assign chord_high_field = |chord_high[15:11] ? 11'h7ff : chord_high[10:0];

    always_comb begin
        read_data = '0;
        case (index)
            CONTROL:     read_data = {28'd0, track_enable, gain_override, band_override, 1'b0};
            RATIO:       read_data = {27'd0, ratio};
            OVERRIDE:    read_data = {22'd0, override_gain, 1'b0, override_band};
            STATUS:      read_data = {20'd0, fail_state, state, 1'b0, tracking, cal_fail, locked};
            KVCO:        read_data = {chord_high_field, chord_low_field, span};
            BAND:        read_data = {25'd0, band};
            GAIN:        read_data = {30'd0, gain};
            LOSS_COUNT:  read_data = {16'd0, loss_count};
            TEST_CHARGE: read_data = {24'd0, test_charge};
            GAIN_LIMITS: read_data = {2'd0, limit3, limit2, limit1};
            default:     read_data = '0;
        endcase
    end

    // read data and error registered in the setup phase, for the access phase
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            prdata <= '0;
            pready <= 1'b1;
            pslverr <= 1'b0;
        end else begin
            pready <= 1'b1;
            pslverr <= setup && !mapped;
            if (setup)
                prdata <= mapped ? read_data : 32'd0;
        end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            restart <= 1'b0;
            band_override <= 1'b0;
            gain_override <= 1'b0;
            track_enable <= 1'b1;
            ratio_written <= 1'b0;
            ratio_value <= '0;
            override_band <= '0;
            override_gain <= '0;
            test_charge <= 8'd20;
            limit1 <= LIMIT1;
            limit2 <= LIMIT2;
            limit3 <= LIMIT3;
        end else begin
            restart <= 1'b0;
            if (access && pwrite && mapped)
                case (index)
                    CONTROL: begin
                        restart <= pwdata[0];
                        band_override <= pwdata[1];
                        gain_override <= pwdata[2];
                        track_enable <= pwdata[3];
                    end
                    RATIO: begin
                        ratio_written <= 1'b1;
                        ratio_value <= pwdata[4:0];
                    end
                    OVERRIDE: begin
                        override_band <= pwdata[6:0];
                        override_gain <= pwdata[9:8];
                    end
                    TEST_CHARGE: test_charge <= pwdata[7:0];
                    GAIN_LIMITS: begin
                        limit1 <= pwdata[9:0];
                        limit2 <= pwdata[19:10];
                        limit3 <= pwdata[29:20];
                    end
                    default: ;
                endcase
        end

endmodule
