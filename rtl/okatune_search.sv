`timescale 1ns/1ps

module okatune_search (
    input  logic       clk,
    input  logic       por_n,
    input  logic       run,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       samp_a,
    output logic       samp_b,
    output logic       samp_vb,
    output logic       strobe,
    output logic       cal_en,
    output logic       soft_en,
    output logic       load_en,
    output logic       supply_en,
    output logic       startup_off,
    output logic       ready
);

    // every bank switch stays open in reset, so the start-up capacitance alone tunes the cold
    // tank; the first edge closes code 16 and removes that capacitance together
    localparam logic [4:0] START_CODE    = 5'd16;
    localparam int         SETTLE_CYCLES = 9;
    localparam int         CONNECT_LIMIT = 20;

    typedef enum logic [2:0] {
        SETTLE,
        TRIAL,
        CONNECT,
        DONE
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [3:0] step;
    logic       down;
    logic [4:0] best;
    logic       best_in_b;
    logic       gated_clk;
    logic       search_rst_n;

    // a fall of run before ready returns the search to its cold state; after ready only
    // por_n restarts it
    assign search_rst_n = por_n && (run || ready);

    // every trial stays inside 1 to 31, since the steps 8, 4, 2 and 1 from 16 cannot leave it
    logic [4:0] up_code;
    logic [4:0] down_code;
    assign up_code   = best + {1'b0, step};
    assign down_code = best - {1'b0, step};

    // cmp is high when hold b is above hold a
    logic       trial_better;
    logic [4:0] next_best;
    logic [3:0] half_step;
    assign trial_better = best_in_b ? !cmp : cmp;
    assign next_best    = trial_better ? code : best;
    assign half_step    = step >> 1;

    okatune_clock_gate clock_gate (
        .clk       (clk),
        .enable    (run && state != DONE),
        .gated_clk (gated_clk)
    );

    always_ff @(posedge gated_clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state       <= SETTLE;
            count       <= '0;
            step        <= 4'd8;
            down        <= 1'b0;
            best        <= START_CODE;
            best_in_b   <= 1'b0;
            code        <= '0;
            samp_a      <= 1'b0;
            samp_b      <= 1'b0;
            samp_vb     <= 1'b0;
            strobe      <= 1'b0;
            cal_en      <= 1'b0;
            soft_en     <= 1'b0;
            load_en     <= 1'b0;
            supply_en   <= 1'b0;
            startup_off <= 1'b0;
            ready       <= 1'b0;
        end else begin
            case (state)

                // settle at the start code under the calibration load, then sample hold a
                SETTLE: begin
                    cal_en      <= 1'b1;
                    startup_off <= 1'b1;
                    code        <= START_CODE;
                    count       <= count + 6'd1;
                    samp_a      <= (count == SETTLE_CYCLES - 3);
                    if (count == SETTLE_CYCLES - 1) begin
                        state <= TRIAL;
                        count <= '0;
                        code  <= up_code;
                    end
                end

                // apply, wait two cycles, sample into the free hold, strobe, judge
                TRIAL: begin
                    count <= count + 6'd1;
                    if (count == 6'd1) begin
                        samp_a <= best_in_b;
                        samp_b <= !best_in_b;
                    end
                    if (count == 6'd2) begin
                        samp_a <= 1'b0;
                        samp_b <= 1'b0;
                        strobe <= 1'b1;
                    end
                    if (count == 6'd3) begin
                        strobe    <= 1'b0;
                        count     <= '0;
                        best      <= next_best;
                        best_in_b <= best_in_b ^ trial_better;
                        if (!down && !trial_better) begin
                            down <= 1'b1;
                            code <= down_code;
                        end else if (half_step == 4'd0) begin
                            down    <= 1'b0;
                            step    <= half_step;
                            code    <= next_best;
                            cal_en  <= 1'b0;
                            soft_en <= 1'b1;
                            state   <= CONNECT;
                        end else begin
                            down <= 1'b0;
                            step <= half_step;
                            code <= next_best + {1'b0, half_step};
                        end
                    end
                end

                // vrect into a and vout into b together, strobe, judge every second edge;
                // cmp is high once vout is within the sampler's window of vrect
                CONNECT: begin
                    count   <= count + 6'd1;
                    samp_a  <= !count[0];
                    samp_vb <= !count[0];
                    strobe  <= count[0];
                    if (!count[0] && count != 6'd0 && (cmp || count >= CONNECT_LIMIT)) begin
                        state     <= DONE;
                        samp_a    <= 1'b0;
                        samp_vb   <= 1'b0;
                        load_en   <= 1'b1;
                        supply_en <= 1'b1;
                        ready     <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

module okatune_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
