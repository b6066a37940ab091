// DWA selector testbench

module dwa_selector_tb;

    reg         clk = 1'b0;
    reg         reset = 1'b1;
    reg  [3:0]  count = 4'd0;
    wire [7:0]  sel;

    reg  [8*1024-1:0] counts_path;
    reg  [8*1024-1:0] selections_path;
    integer counts_file;
    integer selections_file;
    integer status;
    integer value;
    integer cycles;

    dwa_selector dut (
        .clk(clk),
        .reset(reset),
        .count(count),
        .sel(sel)
    );

    always #5 clk = ~clk;

    initial begin
        // open the count and selection files
        if (!$value$plusargs("counts=%s", counts_path))
            $fatal(1, "dwa_selector_tb: give the count file as +counts=PATH");
        if (!$value$plusargs("selections=%s", selections_path))
            $fatal(1, "dwa_selector_tb: give the selection file as +selections=PATH");
        counts_file = $fopen(counts_path, "r");
        if (counts_file == 0)
            $fatal(1, "dwa_selector_tb: cannot read %0s", counts_path);
        selections_file = $fopen(selections_path, "w");
        if (selections_file == 0)
            $fatal(1, "dwa_selector_tb: cannot write %0s", selections_path);

        // hold reset for two clocks and check the selects clear
        repeat (2) @(posedge clk);
        @(negedge clk);
        if (sel !== 8'd0)
            $fatal(1, "dwa_selector_tb: selects read %b in reset", sel);
        reset = 1'b0;

        // drive one count a clock and write the selects after the edge
        cycles = 0;
        while (!$feof(counts_file)) begin
            status = $fscanf(counts_file, "%d\n", value);
            if (status != 1)
                $fatal(1, "dwa_selector_tb: line %0d of %0s is not a count", cycles + 1, counts_path);
            if (value < 0 || value > 15)
                $fatal(1, "dwa_selector_tb: count %0d on line %0d does not fit 4 bits", value, cycles + 1);
            count = value;
            @(negedge clk);
            $fdisplay(selections_file, "%b", sel);
            cycles = cycles + 1;
        end

        $fclose(counts_file);
        $fclose(selections_file);
        $display("dwa_selector_tb: wrote %0d cycles to %0s", cycles, selections_path);
        $finish(0);
    end

endmodule
