// Production trim search for bunzcd.
// With the input shorted, we try each trim bit from the MSB down: set it, wait `settle` clock
// cycles for the detector, sample zc through two flip-flops, and keep the bit while zc is low.
// A last pass applies the final code once more; an end code (00000 or 11111) whose samples never
// saw zc change raises trim_fail, because the threshold then lay outside the trim range. Once the
// search is done, trim drives the result plus offset, saturating at 11111, so that a converter can
// place the threshold one step lower to make up for its flag and gate delay.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zc,
    input  logic [3:0] settle,
    input  logic       offset,
    output logic [4:0] trim,
    output logic       done,
    output logic       trim_fail
);

    typedef enum logic [1:0] {IDLE, WAIT, NEXT, DONE} state_t;

    state_t     state;
    logic [1:0] zc_sync;
    logic [3:0] count;
    logic [2:0] bit_index;  // 4 to 0 for the bits, 7 for the final check
    logic       saw_high, saw_low;
    logic [4:0] code;       // search register; trim follows it until the search is done

    // search result plus the offset step, held at the top code
    function automatic logic [4:0] with_offset(input logic [4:0] result, input logic step);
        return (step && result != 5'b11111) ? result + 5'd1 : result;
    endfunction

    // zc synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) zc_sync <= 2'b00;
        else        zc_sync <= {zc_sync[0], zc};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            code      <= 5'b00000;
            trim      <= 5'b00000;
            count     <= 4'd0;
            bit_index <= 3'd4;
            saw_high  <= 1'b0;
            saw_low   <= 1'b0;
            done      <= 1'b0;
            trim_fail <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    code      <= 5'b10000;
                    trim      <= 5'b10000;
                    bit_index <= 3'd4;
                    count     <= settle;
                    saw_high  <= 1'b0;
                    saw_low   <= 1'b0;
                    done      <= 1'b0;
                    trim_fail <= 1'b0;
                    state     <= WAIT;
                end

                WAIT: if (count != 0) count <= count - 4'd1;
                      else state <= NEXT;

                NEXT: begin
                    if (zc_sync[1]) saw_high <= 1'b1;
                    else            saw_low  <= 1'b1;

                    if (bit_index == 3'd7) begin
                        done      <= 1'b1;
                        trim_fail <= (code == 5'b11111 && !zc_sync[1] && !saw_high)
                                  || (code == 5'b00000 && zc_sync[1] && !saw_low);
                        trim      <= with_offset(code, offset);
                        state     <= DONE;
                    end else begin
                        if (zc_sync[1]) begin
                            code[bit_index] <= 1'b0;
                            trim[bit_index] <= 1'b0;
                        end
                        if (bit_index != 3'd0) begin
                            code[bit_index - 3'd1] <= 1'b1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                        bit_index <= (bit_index == 3'd0) ? 3'd7 : bit_index - 3'd1;
                        count     <= settle;
                        state     <= WAIT;
                    end
                end

                DONE: begin
                    trim <= with_offset(code, offset);
                    if (!start) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
