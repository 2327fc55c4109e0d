// FIGDUO mode and bias controller
`timescale 1ns / 1ps

module figduo_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode_fm,
    output logic bias_en,
    output logic shm_en,
    output logic fm_en
);

    // Settling counts at 40 MHz (25 ns a cycle), worked at slow_cold with cap wcs
    // (cap_cmim +10 %) and rppd wcs.
    //
    // vg1 after bias_en: C = 5.5 pF (two 2 pF centre-tap bypasses and the 1 pF filter),
    // V = 0.524 V, I = 45 uA from the bottom replica's mirror. C V / I = 64 ns of slewing,
    // then the 7 kOhm divider source with 5.5 pF (39 ns) for five time constants: 259 ns.
    // vg2 on its 1.1 pF and 100 uA is done in 10 ns, well inside that.
    //
    // The IF takes longer than vg1. Each buffer output charges its 1 nF DC block into 50 ohm
    // from the buffer's current, and the FM gain is within 0.5 dB of settled only 375 ns after
    // bias_en at slow_cold (374 ns at typical, 348 ns at slow_hot) in the mode change run.
    // The wait is set from that figure with 75 ns to spare.
    localparam int unsigned BIAS_WAIT = 18;  // 450 ns

    // va after shm_en: C = 4.5 pF (two 2 pF bypasses, +10 %, and the top-quad gates),
    // V = 0.921 V, I = 100 uA from the top replica's mirror. C V / I = 41 ns of slewing,
    // then the replica recovers through the vg2 filter and the pass gate: va is within
    // 5 mV 204 ns after shm_en in the mode switch's own run.
    localparam int unsigned SHM_OVERLAP = 10;  // 250 ns

    // vb after fm_en: 30 fF of common-gate gates at 1.08 V from a 4 um PMOS (0.5 mA) takes
    // C V / I = 0.1 ns (0.47 ns edges). Two cycles also cover the pair taking over the current.
    localparam int unsigned FM_OVERLAP = 2;  // 50 ns

    // Size the counter for the longest count loaded, BIAS_WAIT - 1
    localparam int unsigned COUNT_BITS = $clog2(BIAS_WAIT > SHM_OVERLAP ? BIAS_WAIT : SHM_OVERLAP);

    logic [1:0] en_sync, mode_sync;
    logic en_s, mode_fm_s;
    logic to_fm;
    logic [COUNT_BITS-1:0] count;

    // Synchronise the inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= 2'b00;
            mode_sync <= 2'b11;
        end else begin
            en_sync   <= {en_sync[0], en};
            mode_sync <= {mode_sync[0], mode_fm};
        end
    end

    assign en_s      = en_sync[1];
    assign mode_fm_s = mode_sync[1];

    // Sequence the modes
    // The enables are flops, so the analog blocks never see a decoding glitch.
    // Both paths on is the overlap of a mode change, and to_fm tells its direction.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            shm_en  <= 1'b0;
            fm_en   <= 1'b0;
            to_fm   <= 1'b0;
            count   <= '0;
        end else if (!en_s) begin
            bias_en <= 1'b0;
            shm_en  <= 1'b0;
            fm_en   <= 1'b0;
            to_fm   <= 1'b0;
            count   <= '0;
        end else if (!bias_en) begin
            // Power up in FM
            bias_en <= 1'b1;
            fm_en   <= 1'b1;
            count   <= COUNT_BITS'(BIAS_WAIT - 1);
        end else begin
            if (count != 0) count <= count - 1'b1;

            if (fm_en && !shm_en) begin
                // Enter SHM, make before break
                if (!mode_fm_s && count == 0) begin
                    shm_en <= 1'b1;
                    to_fm  <= 1'b0;
                    count  <= COUNT_BITS'(SHM_OVERLAP - 1);
                end
            end else if (shm_en && !fm_en) begin
                // Leave SHM, make before break
                if (mode_fm_s) begin
                    fm_en <= 1'b1;
                    to_fm <= 1'b1;
                    count <= COUNT_BITS'(FM_OVERLAP - 1);
                end
            end else if (to_fm) begin
                if (count == 0) shm_en <= 1'b0;
            end else if (mode_fm_s) begin
                // SHM withdrawn during its overlap
                shm_en <= 1'b0;
                count  <= '0;
            end else if (count == 0) begin
                fm_en <= 1'b0;
            end
        end
    end

endmodule
