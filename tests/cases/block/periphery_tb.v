// ------------------------------------------------------------------
// periphery_tb.v   write pointer and word decoders of tdc_bank16
// ------------------------------------------------------------------
`timescale 1ns/1ps

module periphery_tb;

    reg        stop = 1'b0;
    reg        reset_n = 1'b1;
    reg        read = 1'b0;
    reg  [1:0] read_address = 2'd0;
    wire [3:0] write_gate;
    wire [3:0] read_enable;

    integer checks = 0;
    integer errors = 0;
    integer index;
    reg [3:0] opened;

    tdc_bank16_periphery dut (
        .stop(stop), .reset_n(reset_n), .read(read), .read_address(read_address),
        .write_gate(write_gate), .read_enable(read_enable)
    );

    task expect_equal(input [8*16-1:0] what, input [3:0] seen, input [3:0] wanted);
        begin
            checks = checks + 1;
            if (seen !== wanted) begin
                errors = errors + 1;
                $display("FAIL %0s: %b, wanted %b", what, seen, wanted);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // five stops fill words 0 to 3 and then word 0 again
    // ------------------------------------------------------------------
    initial begin
        #1 reset_n = 1'b0;
        #4 reset_n = 1'b1;
        #5;
        for (index = 0; index < 5; index = index + 1) begin
            expect_equal("gates while low", write_gate, 4'b0000);
            stop = 1'b1;
            #1 opened = write_gate;
            expect_equal("gate at stop", opened, 4'b0001 << (index % 4));
            #4 stop = 1'b0;
            #1 expect_equal("gates closed", write_gate, 4'b0000);
            #4;
        end

    // ------------------------------------------------------------------
    // each read address raises one read enable
    // ------------------------------------------------------------------
        for (index = 0; index < 4; index = index + 1) begin
            read_address = index;
            read = 1'b0;
            #1 expect_equal("no read", read_enable, 4'b0000);
            read = 1'b1;
            #1 expect_equal("read enable", read_enable, 4'b0001 << index);
        end
        read = 1'b0;

        $display("periphery: %0d checks, %0d errors", checks, errors);
        $finish;
    end

endmodule
