// Successive-approximation trim of the ramrail divider code, with a code register and a load of a stored code.
`timescale 1ns/1ps

module ramrail_trim #(
    parameter int SETTLE = 35  // cycles from a code change to the strobe, at least five slow-loop time constants
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,     // a rising edge starts a search
    input  logic       load,     // level, copies code_in while idle
    input  logic [4:0] code_in,
    input  logic       cmp,      // 1 when VOUT is above VTRIM
    output logic       strobe,
    output logic [4:0] code,
    output logic       done
);

    localparam int COUNT_BITS = (SETTLE > 1) ? $clog2(SETTLE) : 1;
    localparam logic [4:0] RESET_CODE = 5'b10000;

    typedef enum logic [1:0] {IDLE, WAIT, STROBE, DECIDE} state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            trial;      // one-hot, the bit under test
    logic [1:0]            trim_sync;
    logic [1:0]            load_sync;
    logic                  trim_last;
    logic                  start;
    logic [4:0]            kept;

    // INPUT SYNCHRONISERS
    // trim and load come from the tester with no relation to clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_sync <= 2'b00;
            load_sync <= 2'b00;
            trim_last <= 1'b0;
        end else begin
            trim_sync <= {trim_sync[0], trim};
            load_sync <= {load_sync[0], load};
            trim_last <= trim_sync[1];
        end
    end

    assign start = trim_sync[1] & ~trim_last;
    assign kept  = cmp ? (code & ~trial) : code;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            count  <= '0;
            trial  <= RESET_CODE;
            code   <= RESET_CODE;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= WAIT;
                        count <= COUNT_BITS'(SETTLE - 1);
                        trial <= 5'b10000;
                        code  <= 5'b10000;
                        done  <= 1'b0;
                    end else if (load_sync[1]) begin
                        code <= code_in;
                        done <= 1'b0;
                    end
                end

                WAIT: begin
                    if (count == '0) begin
                        state  <= STROBE;
                        strobe <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                STROBE: begin
                    state  <= DECIDE;
                    strobe <= 1'b0;
                end

                // The comparator answered a whole cycle ago and its SR latch holds the answer.
                DECIDE: begin
                    if (trial[0]) begin
                        state <= IDLE;
                        code  <= kept;
                        done  <= 1'b1;
                    end else begin
                        state <= WAIT;
                        count <= COUNT_BITS'(SETTLE - 1);
                        trial <= trial >> 1;
                        code  <= kept | (trial >> 1);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
