`timescale 1ns / 1ps

module anira_trim_tb;

    localparam real PERIOD = 20.0;      // 50 MHz bus clock
    localparam logic [5:0] RESET_CODE = 6'd32;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wr_en;
    logic [5:0] wr_data;
    logic [5:0] trim;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    anira_trim dut (.clk, .rst_n, .wr_en, .wr_data, .trim);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic expect_code(input logic [5:0] code, input string what);
        checks++;
        if (trim !== code) begin
            failures++;
            $display("FAIL %t: %s: trim = %b, expected %b", $time, what, trim, code);
        end
    endtask

    task automatic count_unknown(input string what);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (trim[bit_index] !== 1'b0 && trim[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %t: %s: trim[%0d] = %b", $time, what, bit_index, trim[bit_index]);
            end
    endtask

    // STIMULUS
    // Inputs change a quarter period after the falling edge and are checked 1 ns after the
    // rising edge, so a register that writes on the falling edge reads wrong at every check.
    task automatic drive(input logic enable, input logic [5:0] code);
        @(negedge clk);
        #(PERIOD / 4);
        wr_en = enable;
        wr_data = code;
    endtask

    task automatic after_rise();
        @(posedge clk);
        #1;
    endtask

    task automatic write_code(input logic [5:0] code);
        drive(1'b1, code);
        after_rise();
        expect_code(code, $sformatf("single write of %0d", code));
        drive(1'b0, code);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b1;
        wr_en = 1'b0;
        wr_data = 6'd0;

        // RESET
        // Reset is asserted between clock edges to show that it acts without the clock.
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        count_unknown("reset asserted");
        expect_code(RESET_CODE, "reset asserted, before any clock edge");
        repeat (3) after_rise();
        count_unknown("reset held");
        expect_code(RESET_CODE, "reset held over clock edges");
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (2) after_rise();
        count_unknown("reset released");
        expect_code(RESET_CODE, "after reset release");

        // SINGLE WRITES, BOTH ORDERS
        for (int code = 0; code < 64; code++)
            write_code(6'(code));
        for (int code = 63; code >= 0; code--)
            write_code(6'(code));

        // BACK TO BACK WRITES
        for (int code = 0; code < 64; code++) begin
            drive(1'b1, 6'(code));
            after_rise();
            expect_code(6'(code), $sformatf("back-to-back ascending write of %0d", code));
        end
        for (int code = 63; code >= 0; code--) begin
            drive(1'b1, 6'(code));
            after_rise();
            expect_code(6'(code), $sformatf("back-to-back descending write of %0d", code));
        end
        drive(1'b0, 6'd0);

        // FALLING EDGE
        // New data is put on the bus with wr_en high just after a rising edge, and must wait for the next one.
        write_code(6'd9);
        drive(1'b1, 6'd9);
        after_rise();
        wr_data = 6'd54;
        @(negedge clk);
        #1;
        expect_code(6'd9, "falling edge with data 54 and wr_en high");
        after_rise();
        expect_code(6'd54, "rising edge after data 54");
        drive(1'b0, 6'd54);

        // WRITE WITHOUT ENABLE
        write_code(6'd21);
        repeat (4) begin
            drive(1'b0, 6'd42);
            after_rise();
            expect_code(6'd21, "data 42 without wr_en");
        end
        write_code(6'd42);
        repeat (4) begin
            drive(1'b0, 6'd21);
            after_rise();
            expect_code(6'd42, "data 21 without wr_en");
        end

        // RESET DURING A WRITE
        // Reset falls a quarter period after a rising edge, while a write of 5 is held.
        write_code(6'd63);
        drive(1'b1, 6'd5);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        count_unknown("reset during a write");
        expect_code(RESET_CODE, "reset asserted during a write");
        repeat (3) begin
            after_rise();
            expect_code(RESET_CODE, "write held off by reset");
        end
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        after_rise();
        expect_code(6'd5, "write after reset release");
        drive(1'b0, 6'd5);
        after_rise();
        expect_code(6'd5, "hold after the last write");

        // UNKNOWN BUS
        // An unknown wr_en may leave the code unknown, and reset must clear it.
        drive(1'bx, 6'd5);
        after_rise();
        drive(1'b0, 6'd0);
        #1;
        rst_n = 1'b0;
        #1;
        count_unknown("reset after an unknown wr_en");
        expect_code(RESET_CODE, "reset after an unknown wr_en");
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        after_rise();
        count_unknown("reset released after an unknown wr_en");
        expect_code(RESET_CODE, "reset released after an unknown wr_en");

        // RESULT
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
