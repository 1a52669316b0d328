// ------------------------------------------------------------------
// pinrow.v   slice rows with kit drivers and loads
// ------------------------------------------------------------------
// Rows 0 and 1 are the delay and flop arrays, so each stage's tap meets
// its flop on TD. Rows 2 and 3 hold single cells, with row 3 swapping
// the stage and the flop so that taps cross in both directions. Row 4
// is the latch array, whose third bitline runs on through both latch
// bits below it. Those nets, the biases and the line inputs are
// complete by abutment.

module pinrow (
    input  wire vctrl_a,
    input  wire line_a,
    input  wire vctrl,
    input  wire line_in,
    input  wire vctrl_1,
    input  wire line_1,
    input  wire clk_a1,
    input  wire clk_a2,
    input  wire clk_a3,
    input  wire clk_0,
    input  wire clk_1,
    input  wire d_a1,
    input  wire d_a2,
    input  wire d_a3,
    input  wire d_0,
    input  wire d_1,
    input  wire g_a1,
    input  wire g_a2,
    input  wire g_a3,
    input  wire g_0,
    input  wire g_1,
    input  wire re_a1,
    input  wire re_a2,
    input  wire re_a3,
    input  wire re_0,
    input  wire re_1,
    output wire q_a1,
    output wire q_a2,
    output wire q_a3,
    output wire q_0,
    output wire q_1,
    output wire z_a,
    output wire z_0,
    output wire z_1,
    output wire bl_a1,
    output wire bl_a2,
    output wire bl_out
);

    wire tap_a1, tap_a2, tap_a3, tap_0, tap_1, bl;
    wire clk_a1_pin, clk_a2_pin, clk_a3_pin, clk_0_pin, clk_1_pin;
    wire d_a1_pin, d_a2_pin, d_a3_pin, d_0_pin, d_1_pin;
    wire g_a1_pin, g_a2_pin, g_a3_pin, g_0_pin, g_1_pin;
    wire re_a1_pin, re_a2_pin, re_a3_pin, re_0_pin, re_1_pin;
    wire q_a1_pin, q_a2_pin, q_a3_pin, q_0_pin, q_1_pin;
    wire z_a_pin, z_0_pin, z_1_pin, a_1, bl_a1_pin, bl_a2_pin;

    // ------------------------------------------------------------------
    // rows 0 and 1, delay and flop arrays
    // ------------------------------------------------------------------
    tdc_array_dly dly_array (
        .VCTRL(vctrl_a), .n0(line_a), .n3(z_a_pin),
        .TP1(tap_a1), .TP2(tap_a2), .TP3(tap_a3)
    );
    tdc_array_dff dff_array (
        .D1(tap_a1), .CLK1(clk_a1_pin), .Q1(q_a1_pin),
        .D2(tap_a2), .CLK2(clk_a2_pin), .Q2(q_a2_pin),
        .D3(tap_a3), .CLK3(clk_a3_pin), .Q3(q_a3_pin)
    );

    // ------------------------------------------------------------------
    // row 2
    // ------------------------------------------------------------------
    tdc_cap     cap_w0   (.VCTRL(vctrl), .LINE(line_in));
    tdc_dly_1   dly_0    (.A(line_in), .Z(z_0_pin), .TP(tap_0), .VCTRL(vctrl));
    tdc_dff_1   dff_0    (.D(tap_1), .CLK(clk_0_pin), .Q(q_0_pin));
    tdc_latrd_1 latrd_0  (.D(d_0_pin), .G(g_0_pin), .RE(re_0_pin), .BL(bl));
    tdc_cap     cap_e0   ();

    // ------------------------------------------------------------------
    // row 3
    // ------------------------------------------------------------------
    tdc_cap     cap_w1   ();
    tdc_dff_1   dff_1    (.D(tap_0), .CLK(clk_1_pin), .Q(q_1_pin));
    tdc_dly_1   dly_1    (.A(a_1), .Z(z_1_pin), .TP(tap_1), .VCTRL(vctrl_1));
    tdc_latrd_1 latrd_1  (.D(d_1_pin), .G(g_1_pin), .RE(re_1_pin), .BL(bl));
    tdc_cap     cap_e1   ();

    // ------------------------------------------------------------------
    // row 4, latch array
    // ------------------------------------------------------------------
    tdc_array_latrd latrd_array (
        .D1(d_a1_pin), .G1(g_a1_pin), .RE1(re_a1_pin), .BL1(bl_a1_pin),
        .D2(d_a2_pin), .G2(g_a2_pin), .RE2(re_a2_pin), .BL2(bl_a2_pin),
        .D3(d_a3_pin), .G3(g_a3_pin), .RE3(re_a3_pin), .BL3(bl)
    );

    // ------------------------------------------------------------------
    // kit drivers
    // ------------------------------------------------------------------
    sg13g2_buf_1 drive_clk_a1 (.A(clk_a1), .X(clk_a1_pin));
    sg13g2_buf_1 drive_clk_a2 (.A(clk_a2), .X(clk_a2_pin));
    sg13g2_buf_1 drive_clk_a3 (.A(clk_a3), .X(clk_a3_pin));
    sg13g2_buf_1 drive_clk_0  (.A(clk_0),  .X(clk_0_pin));
    sg13g2_buf_1 drive_clk_1  (.A(clk_1),  .X(clk_1_pin));
    sg13g2_buf_1 drive_d_a1   (.A(d_a1),   .X(d_a1_pin));
    sg13g2_buf_1 drive_d_a2   (.A(d_a2),   .X(d_a2_pin));
    sg13g2_buf_1 drive_d_a3   (.A(d_a3),   .X(d_a3_pin));
    sg13g2_buf_1 drive_d_0    (.A(d_0),    .X(d_0_pin));
    sg13g2_buf_1 drive_d_1    (.A(d_1),    .X(d_1_pin));
    sg13g2_buf_1 drive_g_a1   (.A(g_a1),   .X(g_a1_pin));
    sg13g2_buf_1 drive_g_a2   (.A(g_a2),   .X(g_a2_pin));
    sg13g2_buf_1 drive_g_a3   (.A(g_a3),   .X(g_a3_pin));
    sg13g2_buf_1 drive_g_0    (.A(g_0),    .X(g_0_pin));
    sg13g2_buf_1 drive_g_1    (.A(g_1),    .X(g_1_pin));
    sg13g2_buf_1 drive_re_a1  (.A(re_a1),  .X(re_a1_pin));
    sg13g2_buf_1 drive_re_a2  (.A(re_a2),  .X(re_a2_pin));
    sg13g2_buf_1 drive_re_a3  (.A(re_a3),  .X(re_a3_pin));
    sg13g2_buf_1 drive_re_0   (.A(re_0),   .X(re_0_pin));
    sg13g2_buf_1 drive_re_1   (.A(re_1),   .X(re_1_pin));
    sg13g2_buf_1 drive_line_1 (.A(line_1), .X(a_1));

    // ------------------------------------------------------------------
    // kit loads
    // ------------------------------------------------------------------
    sg13g2_buf_1 take_q_a1    (.A(q_a1_pin),  .X(q_a1));
    sg13g2_buf_1 take_q_a2    (.A(q_a2_pin),  .X(q_a2));
    sg13g2_buf_1 take_q_a3    (.A(q_a3_pin),  .X(q_a3));
    sg13g2_buf_1 take_q_0     (.A(q_0_pin),   .X(q_0));
    sg13g2_buf_1 take_q_1     (.A(q_1_pin),   .X(q_1));
    sg13g2_buf_1 take_z_a     (.A(z_a_pin),   .X(z_a));
    sg13g2_buf_1 take_z_0     (.A(z_0_pin),   .X(z_0));
    sg13g2_buf_1 take_z_1     (.A(z_1_pin),   .X(z_1));
    sg13g2_buf_1 take_bl_a1   (.A(bl_a1_pin), .X(bl_a1));
    sg13g2_buf_1 take_bl_a2   (.A(bl_a2_pin), .X(bl_a2));
    sg13g2_buf_1 take_bl      (.A(bl),        .X(bl_out));

endmodule
