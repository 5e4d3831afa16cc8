// Trim search state machine

module trim_fsm #(
    parameter int SETTLE_CYCLES = 64,
    parameter int SAMPLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       below,
    output logic [5:0] code,
    output logic       hold,
    output logic       done
);

    typedef enum logic [1:0] {
        SETTLE,
        SAMPLE,
        FINISHED
    } state_t;

    state_t     state;
    logic [5:0] dac_code;
    logic [2:0] bit_index;
    logic [6:0] wait_count;
    logic [1:0] sample_count;
    logic [1:0] below_votes;
    logic       below_meta;
    logic       below_sync;
    logic       majority_below;

    // Synchronise the comparator output
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            below_meta <= 1'b0;
            below_sync <= 1'b0;
        end else begin
            below_meta <= below;
            below_sync <= below_meta;
        end
    end

    // Count this sample into the vote
    assign majority_below = (below_votes + below_sync) >= 2;

    // Search from the MSB
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            dac_code     <= 6'b100000;
            bit_index    <= 3'd5;
            wait_count   <= '0;
            sample_count <= '0;
            below_votes  <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    if (wait_count == 7'(SETTLE_CYCLES - 1)) begin
                        wait_count   <= '0;
                        sample_count <= '0;
                        below_votes  <= '0;
                        state        <= SAMPLE;
                    end else begin
                        wait_count <= wait_count + 7'd1;
                    end
                end

                SAMPLE: begin
                    if (sample_count == 2'(SAMPLES - 1)) begin
                        // Keep the bit while VDD is still below the threshold
                        dac_code[bit_index] <= majority_below;
                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                        end else begin
                            dac_code[bit_index-1] <= 1'b1;
                            bit_index             <= bit_index - 3'd1;
                            state                 <= SETTLE;
                        end
                    end else begin
                        below_votes  <= below_votes + 2'(below_sync);
                        sample_count <= sample_count + 2'd1;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    // Give the code in the fuse encoding
    assign code = {~dac_code[5], dac_code[4:0]};
    assign hold = (state != FINISHED);
    assign done = (state == FINISHED);

endmodule
