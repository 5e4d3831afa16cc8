// Trim search self-checking bench

`timescale 1ns / 1ps

module trim_fsm_tb;

    localparam real TARGET = 2.900;
    localparam real LSB = 0.0075;
    localparam real FORCED = TARGET - LSB / 2;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       below;
    logic [5:0] code;
    logic       hold;
    logic       done;
    real        pedestal;
    int         failures = 0;
    int         dies = 0;
    int         glitch = -1;
    int         cycle;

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

    // Model the die: the DAC takes CODE with its MSB inverted, as trim_interface does
    function automatic real threshold(input logic [5:0] fuse_code);
        logic [5:0] dac_code;
        dac_code = {~fuse_code[5], fuse_code[4:0]};
        return pedestal - dac_code * LSB;
    endfunction

    // Flip the comparator for one cycle on request
    always_comb begin
        below = FORCED < threshold(code);
        if (glitch >= 0 && cycle == glitch) below = ~below;
    end

    always @(posedge clk) cycle <= cycle + 1;

    // Expect the largest DAC code whose threshold lies above the forced VDD
    function automatic logic [5:0] expected_dac();
        for (int candidate = 63; candidate >= 0; candidate--) begin
            if (FORCED < pedestal - candidate * LSB) return 6'(candidate);
        end
        return 6'd0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("logic: FAIL die %0d (pedestal %.4f V): %s", dies, pedestal, what);
    endtask

    task automatic trim_die(input real die_pedestal, input int glitch_cycle);
        logic [5:0] want;
        logic [5:0] got;
        int         waited;
        pedestal = die_pedestal;
        glitch = glitch_cycle;
        dies++;

        // Reset with TRIM low
        rst_n = 1'b0;
        cycle = 0;
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;

        // Search until DONE, holding the tap all the way
        waited = 0;
        while (!done && waited < 600) begin
            @(posedge clk);
            #1;
            if (!done && !hold) fail("HOLD low before DONE");
            waited++;
        end
        if (!done) fail("no DONE within 600 cycles");
        if (waited < 6 * 64) fail($sformatf("DONE after %0d cycles, too soon for six settling waits", waited));
        if (hold) fail("HOLD still high after DONE");

        // Compare the code with the die
        want = expected_dac();
        got = {~code[5], code[4:0]};
        if (got !== want) fail($sformatf("DAC code %0d, expected %0d", got, want));

        // Keep the code while TRIM stays high
        repeat (50) @(posedge clk);
        #1;
        if ({~code[5], code[4:0]} !== want || !done) fail("code not kept after DONE");

        // Return to reset when TRIM falls
        #100 rst_n = 1'b0;
        #10;
        if (done || !hold || code !== 6'b000000) fail("outputs not reset when TRIM fell");
    endtask

    initial begin
        cycle = 0;

        // Sweep dies over and beyond the code range
        for (int step = 0; step <= 80; step++) begin
            trim_die(TARGET + (step - 40) * 0.0062, -1);
        end

        // Dies at both ends of the range
        trim_die(TARGET - 0.010, -1);
        trim_die(TARGET + 63 * LSB + 0.010, -1);

        // A single wrong comparator sample is outvoted
        trim_die(TARGET + 20 * LSB + 0.002, 64 + 3);
        trim_die(TARGET + 37 * LSB + 0.002, 2 * 69 + 65);

        $display("logic: %0d dies, %0d failures", dies, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
