`timescale 1ns/1ps

module okatune_search_tb;

    localparam real PERIOD = 125.0;
    localparam int  CASES  = 400;
    localparam logic [4:0] START_CODE_TB = 5'd16;

    logic       clk = 1'b0;
    logic       por_n;
    logic       run = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       samp_a, samp_b, samp_vb, strobe;
    logic       cal_en, soft_en, load_en, supply_en, startup_off, ready;

    okatune_search dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // response of the tank and rectifier to the code, in mV
    int response [32];
    int hold_a, hold_b;
    bit b_from_vout;
    int vout_mv;
    int failures = 0;
    int unknown_outputs = 0;
    int trials_seen;
    int peak, width, distance;
    int unsigned lcg = 32'd7;

    function automatic int peak_code();
        int best = 0;
        for (int c = 1; c < 32; c++)
            if (response[c] > response[best] || best == 0) best = c;
        return best;
    endfunction

    // reference climb, written apart from the design; on a flat top the comparator's
    // offset picks either code, so a code of equal response is accepted
    function automatic int expected_code();
        int centre = 16;
        int step = 8;
        while (step > 0) begin
            if (response[centre + step] > response[centre])
                centre = centre + step;
            else if (response[centre - step] > response[centre])
                centre = centre - step;
            step = step / 2;
        end
        return centre;
    endfunction

    // sampled holds and the latched comparator
    always @(negedge samp_a) hold_a = response[code];
    always @(negedge samp_b) begin hold_b = response[code]; b_from_vout = 1'b0; end
    always @(negedge samp_vb) begin hold_b = vout_mv; b_from_vout = 1'b1; end
    always @(posedge strobe) begin
        #15;
        cmp = b_from_vout ? (hold_b + 50 > hold_a) : (hold_b > hold_a);
    end
    always @(posedge strobe) trials_seen++;

    // outputs must be known from the first edge after reset
    task automatic check_known(input string where);
        if ((^{code, samp_a, samp_b, samp_vb, strobe, cal_en, soft_en, load_en, supply_en, startup_off,
               ready}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs < 5)
                $display("unknown output %s at %0t: %b", where, $time,
                         {code, samp_a, samp_b, samp_vb, strobe, cal_en, soft_en, load_en, supply_en,
                          startup_off, ready});
        end
    endtask

    task automatic check_cold(input int index, input string where);
        if (code !== 5'd0 || cal_en || soft_en || load_en || supply_en || startup_off || ready) begin
            failures++;
            $display("case %0d: cold state wrong %s", index, where);
        end
    endtask

    // the search must not move between the release of por_n and the rise of run
    task automatic wait_for_run(input int index, input int cycles_before_run);
        repeat (cycles_before_run) @(posedge clk);
        #1 check_known("released, before run");
        check_cold(index, "before run");
        @(negedge clk) run = 1'b1;
        @(posedge clk);
        #1 if (code !== START_CODE_TB || !startup_off || !cal_en) begin
            failures++;
            $display("case %0d: first edge did not load code 16 and remove the start-up capacitance", index);
        end
    endtask

    task automatic run_case(input int index, input int vout_final);
        int cycles;
        int want;
        int drop_at;
        vout_mv = 0;
        trials_seen = 0;
        por_n = 1'b0;
        run = 1'b0;
        #(3 * PERIOD);
        check_known("in reset");
        check_cold(index, "in reset");
        @(negedge clk) por_n = 1'b1;
        wait_for_run(index, index % 4);

        // every sixth case loses run once during the search and must start again cold
        if (index % 6 == 1) begin
            drop_at = 3 + (index % 37);
            repeat (drop_at) @(posedge clk);
            @(negedge clk) run = 1'b0;
            #1 check_known("after a fall of run");
            check_cold(index, "after a fall of run");
            repeat (2) @(posedge clk);
            #1 check_cold(index, "while run is low");
            wait_for_run(index, 0);
        end
        cycles = 1;
        while (!ready && cycles < 200) begin
            @(posedge clk);
            #1 check_known("while searching");
            if (soft_en) vout_mv = (vout_mv + 120 > vout_final) ? vout_final : vout_mv + 120;
            cycles++;
        end
        want = expected_code();
        if (!ready) begin
            failures++;
            $display("case %0d: no ready after %0d cycles", index, cycles);
        end else if (response[code] != response[want]) begin
            failures++;
            $display("case %0d: code %0d, expected %0d (peak %0d)", index, code, want, peak_code());
        end else if (cycles > 9 + 32 + 22) begin
            failures++;
            $display("case %0d: %0d cycles", index, cycles);
        end else if (!load_en || !supply_en || cal_en) begin
            failures++;
            $display("case %0d: switches wrong after ready", index);
        end
        // the gated clock must hold every output once ready, and run is no longer read
        repeat (2) @(posedge clk);
        @(negedge clk) run = 1'b0;
        repeat (3) @(posedge clk);
        if (!ready || response[code] != response[want] || strobe || samp_a || samp_b || samp_vb
            || !startup_off) begin
            failures++;
            $display("case %0d: outputs moved after ready", index);
        end
    endtask

    initial begin
        #0.5 por_n = 1'b0;
        #0.5 check_known("at power-up under reset");
        for (int index = 0; index < CASES; index++) begin
            // single-peaked responses with the peak anywhere from 1 to 31, some flat-topped
            lcg = lcg * 32'd1664525 + 32'd1013904223;
            peak = 1 + (lcg >> 8) % 31;
            lcg = lcg * 32'd1664525 + 32'd1013904223;
            width = 2 + (lcg >> 8) % 12;
            for (int c = 0; c < 32; c++) begin
                distance = (c > peak) ? c - peak : peak - c;
                response[c] = 1000 - (distance * 1000) / width;
                if (response[c] < 0) response[c] = 0;
            end
            if (index % 7 == 3 && peak < 31) response[peak + 1] = response[peak];
            run_case(index, (index % 5 == 0) ? response[peak] - 200 : response[peak] - 20);
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
