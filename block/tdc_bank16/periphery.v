// ------------------------------------------------------------------
// periphery.v   write pointer and word decoders of tdc_bank16
// ------------------------------------------------------------------
module tdc_bank16_periphery (
    input  wire       stop,
    input  wire       reset_n,
    input  wire       read,
    input  wire [1:0] read_address,
    output wire [3:0] write_gate,
    output wire [3:0] read_enable
);

    // ------------------------------------------------------------------
    // write pointer
    // ------------------------------------------------------------------
    reg [1:0] write_pointer;

    always @(posedge stop or negedge reset_n)
        if (!reset_n)
            write_pointer <= 2'd0;
        else
            write_pointer <= write_pointer + 2'd1;

    // ------------------------------------------------------------------
    // write-word decoder
    // ------------------------------------------------------------------
    // Each gate cell latches its enable while stop is low, so the word the
    // pointer names before a stop opens for that stop's high phase, after
    // the register has sampled, and closes before the next sample.
    wire [3:0] write_select = 4'b0001 << write_pointer;

    sg13g2_lgcp_1 write_gate_0 (.CLK(stop), .GATE(write_select[0]), .GCLK(write_gate[0]));
    sg13g2_lgcp_1 write_gate_1 (.CLK(stop), .GATE(write_select[1]), .GCLK(write_gate[1]));
    sg13g2_lgcp_1 write_gate_2 (.CLK(stop), .GATE(write_select[2]), .GCLK(write_gate[2]));
    sg13g2_lgcp_1 write_gate_3 (.CLK(stop), .GATE(write_select[3]), .GCLK(write_gate[3]));

    // ------------------------------------------------------------------
    // read-word decoder
    // ------------------------------------------------------------------
    assign read_enable = read ? 4'b0001 << read_address : 4'b0000;

endmodule
