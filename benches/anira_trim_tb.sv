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
            $display("FAIL %0t ns: %s: trim = %b, expected %b", $time, what, trim, code);
        end
    endtask

    task automatic count_unknown(input string what);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (trim[bit_index] !== 1'b0 && trim[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %0t ns: %s: trim[%0d] = %b", $time, what, bit_index, trim[bit_index]);
            end
    endtask

    // Inputs change on the falling edge, so they are settled at every rising edge.
    task automatic write_code(input logic [5:0] code);
        @(negedge clk);
        wr_en = 1'b1;
        wr_data = code;
        @(negedge clk);
        wr_en = 1'b0;
        expect_code(code, $sformatf("single write of %0d", code));
    endtask

    initial begin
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
        repeat (3) @(posedge clk);
        #1;
        count_unknown("reset held");
        expect_code(RESET_CODE, "reset held over clock edges");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        count_unknown("reset released");
        expect_code(RESET_CODE, "after reset release");

        // SINGLE WRITES, BOTH ORDERS
        for (int code = 0; code < 64; code++)
            write_code(6'(code));
        for (int code = 63; code >= 0; code--)
            write_code(6'(code));

        // BACK TO BACK WRITES
        @(negedge clk);
        wr_en = 1'b1;
        for (int code = 0; code < 64; code++) begin
            wr_data = 6'(code);
            @(negedge clk);
            expect_code(6'(code), $sformatf("back-to-back ascending write of %0d", code));
        end
        for (int code = 63; code >= 0; code--) begin
            wr_data = 6'(code);
            @(negedge clk);
            expect_code(6'(code), $sformatf("back-to-back descending write of %0d", code));
        end
        wr_en = 1'b0;

        // WRITE WITHOUT ENABLE
        write_code(6'd21);
        @(negedge clk);
        wr_data = 6'd42;
        repeat (4) begin
            @(negedge clk);
            expect_code(6'd21, "data 42 without wr_en");
        end
        write_code(6'd42);
        @(negedge clk);
        wr_data = 6'd21;
        repeat (4) begin
            @(negedge clk);
            expect_code(6'd42, "data 21 without wr_en");
        end

        // RESET DURING A WRITE
        // Reset falls a quarter period after a rising edge, while a write of 5 is held.
        write_code(6'd63);
        @(negedge clk);
        wr_en = 1'b1;
        wr_data = 6'd5;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        count_unknown("reset during a write");
        expect_code(RESET_CODE, "reset asserted during a write");
        repeat (3) begin
            @(negedge clk);
            expect_code(RESET_CODE, "write held off by reset");
        end
        rst_n = 1'b1;
        @(negedge clk);
        expect_code(6'd5, "write after reset release");
        wr_en = 1'b0;
        @(negedge clk);
        expect_code(6'd5, "hold after the last write");

        // RESULT
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
