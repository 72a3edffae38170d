`timescale 1ns / 1ps

module seq (
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       zero,
    output logic       done
);

    localparam logic [4:0] LOW_CODE = 5'd6;
    localparam logic [4:0] HIGH_CODE = 5'd28;
    localparam logic [5:0] ALTERNATE_CYCLES = 6'd32;
    localparam logic [5:0] FIRST_WALK_CYCLES = 6'd48;
    localparam logic [5:0] WALK_CYCLES = 6'd16;

    typedef enum logic [1:0] {
        IDLE,
        ALTERNATE,
        WALK,
        FINISHED
    } state_t;

    state_t state;
    logic [4:0] level;
    logic [5:0] remaining;
    logic [2:0] dwells;

    // the code dwells after each change for the count loaded with it
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            level <= 5'd0;
            remaining <= 6'd0;
            dwells <= 3'd0;
        end else if (!test_mode) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state <= ALTERNATE;
                    level <= LOW_CODE;
                    remaining <= ALTERNATE_CYCLES - 6'd1;
                    dwells <= 3'd0;
                end

                ALTERNATE: begin
                    if (remaining != 6'd0) begin
                        remaining <= remaining - 6'd1;
                    end else if (dwells == 3'd7) begin
                        state <= WALK;
                        level <= 5'd1;
                        remaining <= FIRST_WALK_CYCLES - 6'd1;
                    end else begin
                        dwells <= dwells + 3'd1;
                        level <= (level == LOW_CODE) ? HIGH_CODE : LOW_CODE;
                        remaining <= ALTERNATE_CYCLES - 6'd1;
                    end
                end

                WALK: begin
                    if (remaining != 6'd0) begin
                        remaining <= remaining - 6'd1;
                    end else if (level == 5'd31) begin
                        state <= FINISHED;
                    end else begin
                        level <= level + 5'd1;
                        remaining <= WALK_CYCLES - 6'd1;
                    end
                end

                default: begin
                end
            endcase
        end
    end

    // test_mode low hands the pins straight through, with or without a clock
    logic active;
    assign active = test_mode && (state != IDLE);

    assign code = active ? level : code_in;
    assign zero = active;
    assign done = active && (state == FINISHED);

endmodule
