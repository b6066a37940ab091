// DWA element selector

module dwa_selector (
    input  wire       clk,
    input  wire       reset,
    input  wire [3:0] count,
    output reg  [7:0] sel
);

    reg  [2:0]  pointer;
    wire [3:0]  level;
    wire [8:0]  run;
    wire [15:0] rotated;

    // Clamp a count above 8 to 8, so it selects all eight elements and leaves
    // the pointer where it was instead of wrapping it.
    assign level = (count > 4'd8) ? 4'd8 : count;

    // set the lowest level bits
    assign run = (9'd1 << level) - 9'd1;

    // rotate the run up to the pointer
    assign rotated = {run[7:0], run[7:0]} << pointer;

    // register the selects and advance the pointer
    always @(posedge clk) begin
        if (reset) begin
            pointer <= 3'd0;
            sel <= 8'd0;
        end else begin
            pointer <= pointer + level[2:0];
            sel <= rotated[15:8];
        end
    end

endmodule
