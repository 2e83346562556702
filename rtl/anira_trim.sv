// Trim code register of the Anira reference, written over the MCU bus.
module anira_trim (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       wr_en,
    input  logic [5:0] wr_data,
    output logic [5:0] trim
);

    localparam logic [5:0] RESET_CODE = 6'd32;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (wr_en)
            trim <= wr_data;
    end

endmodule
