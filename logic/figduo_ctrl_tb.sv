// FIGDUO controller testbench
`timescale 1ns / 1ps

module figduo_ctrl_tb;

    // Analog settling at slow_cold: vg1 from its C V / I and divider time constant, va from the
    // mode switch run, the FM gain within 0.5 dB from the mode change run. These are physical
    // minimums and must not be derived from the RTL's counts.
    localparam real VG1_SETTLE_NS = 259.0;
    localparam real VA_SETTLE_NS  = 204.0;
    localparam real FM_WAKE_NS    = 375.0;

    // Sequence counts in clock cycles, for the reference model
    localparam int MODEL_BIAS_WAIT   = 18;
    localparam int MODEL_SHM_OVERLAP = 10;
    localparam int MODEL_FM_OVERLAP  = 2;

    // Two synchroniser flops and the output register
    localparam int EN_CLEAR_EDGES = 3;

    localparam int  CHANGES     = 4000;
    localparam int  MAX_CYCLES  = 2000000;
    localparam int  SHOW_LIMIT  = 20;
    localparam real HALF_PERIOD = 12.5;

    logic clk = 1'b0;
    logic rst_n, en, mode_fm;
    logic bias_en, shm_en, fm_en;
    logic model_bias, model_shm, model_fm;

    integer seed = 20;
    int failures = 0;
    int cycles = 0;

    figduo_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .mode_fm(mode_fm),
        .bias_en(bias_en),
        .shm_en (shm_en),
        .fm_en  (fm_en)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Report a failure
    task automatic fail(input string what);
        failures++;
        if (failures <= SHOW_LIMIT)
            $display("FAIL at %0.3f ns: %s (outputs %b%b%b, model %b%b%b)", $realtime, what,
                     bias_en, shm_en, fm_en, model_bias, model_shm, model_fm);
        else if (failures == SHOW_LIMIT + 1)
            $display("further failures are counted but not shown");
    endtask

    // Reference model
    typedef enum { OFF, FM, TO_SHM, SHM, TO_FM } mode_state;

    mode_state state;
    logic [1:0] en_seen, fm_seen;
    int bias_cycles, state_cycles;

    // Cover counts
    int power_ups, shm_entries, shm_withdrawals, shm_exits, aborted_changes, resets;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_seen <= 2'b00;
            fm_seen <= 2'b11;
            state   <= OFF;
        end else begin
            en_seen <= {en_seen[0], en};
            fm_seen <= {fm_seen[0], mode_fm};

            bias_cycles  = (bias_cycles < 1000) ? bias_cycles + 1 : bias_cycles;
            state_cycles = state_cycles + 1;

            if (!en_seen[1]) begin
                if (state == TO_SHM || state == TO_FM) aborted_changes++;
                state <= OFF;
            end else begin
                case (state)
                    OFF: begin
                        state <= FM;
                        bias_cycles = 0;
                        power_ups++;
                    end
                    FM: if (!fm_seen[1] && bias_cycles >= MODEL_BIAS_WAIT) begin
                        state <= TO_SHM;
                        state_cycles = 0;
                    end
                    TO_SHM: if (fm_seen[1]) begin
                        state <= FM;
                        shm_withdrawals++;
                    end else if (state_cycles >= MODEL_SHM_OVERLAP) begin
                        state <= SHM;
                        shm_entries++;
                    end
                    SHM: if (fm_seen[1]) begin
                        state <= TO_FM;
                        state_cycles = 0;
                    end
                    TO_FM: if (state_cycles >= MODEL_FM_OVERLAP) begin
                        state <= FM;
                        shm_exits++;
                    end
                endcase
            end
        end
    end

    always_comb begin
        model_bias = (state != OFF);
        model_shm  = (state == TO_SHM || state == SHM || state == TO_FM);
        model_fm   = (state == FM || state == TO_SHM || state == TO_FM);
    end

    // Check every cycle
    // Outputs only move on a rising edge or an asynchronous reset, so they are sampled at the
    // falling edge and an event is dated to the rising edge before it.
    realtime edge_time, bias_rise, shm_rise, fm_rise;
    logic prev_bias = 1'b0, prev_shm = 1'b0, prev_fm = 1'b0;
    int en_low_edges = 0;

    always @(posedge clk) begin
        edge_time = $realtime;
        cycles++;
        if (en === 1'b0) en_low_edges++;
        if (cycles > MAX_CYCLES) begin
            $display("ERROR: the stimulus did not end within %0d cycles", MAX_CYCLES);
            $finish;
        end
    end

    always @(negedge en) en_low_edges = 0;

    always @(negedge clk) begin
        if ({bias_en, shm_en, fm_en} !== {model_bias, model_shm, model_fm})
            fail("outputs differ from the reference model");

        if (bias_en === 1'b1 && shm_en !== 1'b1 && fm_en !== 1'b1)
            fail("bias_en high with neither path on");

        if (en === 1'b0 && en_low_edges >= EN_CLEAR_EDGES && {bias_en, shm_en, fm_en} !== 3'b000)
            fail("en low and the outputs not cleared after the synchroniser delay");

        // Power up
        if (bias_en === 1'b1 && prev_bias !== 1'b1) begin
            bias_rise = edge_time;
            if (fm_en !== 1'b1 || shm_en !== 1'b0) fail("power-up not in FM");
        end

        // Enter SHM after vg1 and the FM gain settle
        if (shm_en === 1'b1 && prev_shm !== 1'b1) begin
            shm_rise = edge_time;
            if (prev_fm !== 1'b1 || fm_en !== 1'b1) fail("shm_en rose without FM on");
            if (edge_time - bias_rise < VG1_SETTLE_NS)
                fail($sformatf("shm_en rose %0.1f ns after bias_en, before vg1 settled",
                               edge_time - bias_rise));
            if (edge_time - bias_rise < FM_WAKE_NS)
                fail($sformatf("shm_en rose %0.1f ns after bias_en, before the FM gain settled",
                               edge_time - bias_rise));
        end

        if (fm_en === 1'b1 && prev_fm !== 1'b1) fm_rise = edge_time;

        // Drop FM after va settles
        if (fm_en === 1'b0 && prev_fm === 1'b1 && bias_en === 1'b1) begin
            if (prev_shm !== 1'b1) fail("fm_en fell without SHM on before");
            if (edge_time - shm_rise < VA_SETTLE_NS)
                fail($sformatf("fm_en fell %0.1f ns after shm_en rose, before va settled",
                               edge_time - shm_rise));
        end

        // Drop SHM only with FM already on
        if (shm_en === 1'b0 && prev_shm === 1'b1 && bias_en === 1'b1) begin
            if (prev_fm !== 1'b1 || fm_en !== 1'b1) fail("shm_en fell without FM on before");
        end

        prev_bias = bias_en;
        prev_shm  = shm_en;
        prev_fm   = fm_en;
    end

    // Stimulus
    // Every change lands off the clock edges, so the model and the RTL sample the same value.
    task automatic wait_ps(input int delay_ps);
        longint now_ps;
        now_ps = longint'($realtime * 1000.0 + 0.5);
        if ((now_ps + delay_ps) % 12500 == 0) delay_ps++;
        #(delay_ps / 1000.0);
    endtask

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic idle();
        int kind;
        kind = pick(0, 9);
        if (kind < 3) wait_ps(pick(1, 300_000));
        else if (kind < 8) wait_ps(pick(300_000, 1_500_000));
        else wait_ps(pick(1_500_000, 4_000_000));
    endtask

    initial begin
        $display("controller bench: %0d input changes, seed %0d", CHANGES, seed);
        rst_n   = 1'b0;
        en      = 1'b0;
        mode_fm = 1'b1;
        wait_ps(40_000);
        rst_n = 1'b1;

        for (int change = 1; change <= CHANGES; change++) begin
            int kind;
            kind = pick(0, 99);

            // Raise en most of the time it is low
            if (en == 1'b0 && kind < 70) begin
                en = 1'b1;

            // Toggle the mode
            end else if (kind < 55) begin
                mode_fm = ~mode_fm;

            // Pulse the mode for less than an overlap
            end else if (kind < 70) begin
                mode_fm = ~mode_fm;
                wait_ps(pick(1_000, 300_000));
                mode_fm = ~mode_fm;

            // Drop en, often in the middle of a change
            end else if (kind < 85) begin
                if (pick(0, 1) == 1) begin
                    mode_fm = ~mode_fm;
                    wait_ps(pick(50_000, 350_000));
                end
                en = 1'b0;

            // Pulse en low
            end else if (kind < 97) begin
                en = 1'b0;
                wait_ps(pick(1_000, 120_000));
                en = 1'b1;

            // Pulse the reset
            end else begin
                rst_n = 1'b0;
                resets++;
                wait_ps(pick(1_000, 60_000));
                rst_n = 1'b1;
            end

            idle();

            if (change % 1000 == 0)
                $display("  %0d of %0d changes at %0.1f us, %0d failures so far",
                         change, CHANGES, $realtime / 1000.0, failures);
        end

        // Settle, then report
        en = 1'b1;
        repeat (40) @(posedge clk);

        $display("covered: %0d power-ups, %0d SHM entries, %0d withdrawn entries, %0d SHM exits,",
                 power_ups, shm_entries, shm_withdrawals, shm_exits);
        $display("         %0d changes cut by en low, %0d resets", aborted_changes, resets);
        if (power_ups == 0 || shm_entries == 0 || shm_withdrawals == 0 || shm_exits == 0
            || aborted_changes == 0 || resets == 0)
            fail("a case was never exercised");

        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule
