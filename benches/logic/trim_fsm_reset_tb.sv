// Trim search reset test

`timescale 1ns / 1ps

module trim_fsm_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       below;
    logic [5:0] code;
    logic       hold;
    logic       done;
    int         unknown = 0;

    trim_fsm dut (
        .clk  (clk),
        .rst_n(rst_n),
        .below(below),
        .code (code),
        .hold (hold),
        .done (done)
    );

    initial clk = 1'b0;
    always #500 clk = ~clk;

    // Count every unknown output bit
    task automatic check(input string phase);
        if ((^{code, hold, done}) === 1'bx) begin
            unknown++;
            $display("logic: unknown output in %s at %0t: code %b hold %b done %b", phase, $time, code, hold, done);
        end
    endtask

    initial begin
        // Assert reset with the comparator still unknown
        below = 1'bx;
        rst_n = 1'b0;
        #10 check("reset");
        repeat (4) begin
            @(negedge clk);
            check("reset");
        end

        // Release and search with a known comparator
        below = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (500) begin
            @(negedge clk);
            below = $urandom_range(1, 0);
            check("search");
        end

        // Reset again in the middle of a cycle
        #250 rst_n = 1'b0;
        #10 check("second reset");

        $display("logic: reset test, %0d unknown outputs", unknown);
        $display("failures = %0d", unknown);
        $finish;
    end

endmodule
