`timescale 1ns / 1ps

module pll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       amp_ok,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic [2:0] band,
    output logic       mode,
    output logic [4:0] icp,
    output logic       n_sel,
    output logic       cp_en,
    output logic       preset,
    output logic       vco_en,
    output logic       bias_en,
    output logic       amp_sel,
    output logic       pk_clr,

    output logic       lock,
    output logic       lol_sticky,
    output logic       cal_fail,
    output logic       fallback,
    output logic       start_fail,
    output logic [2:0] state
);

`include "pll_ctrl_trim.svh"

    localparam int COUNT_BITS    = 12;
    localparam int TARGET        = 512;
    localparam int BIAS_CYCLES   = 64;
    localparam int START_CYCLES  = 128;
    localparam int CLEAR_CYCLES  = 16;
    localparam int CHECK_CYCLES  = 32;
    localparam int SETTLE_CYCLES = 16;
    localparam int LOCK_WINDOWS  = 2;
    localparam int LOCK_TIMEOUT  = 16;
    localparam int HOLD_WINDOWS  = 256;
    localparam logic [2:0] START_BAND = 3'd3;

    localparam logic [3:0] A_CTRL = 4'h0, A_BAND = 4'h1, A_ICP = 4'h2, A_MARGIN = 4'h3, A_STATUS = 4'h4,
                           A_COUNT_LOW = 4'h5, A_COUNT_HIGH = 4'h6;

    // addresses 0x8 to 0xf hold the table, one band each
    logic       table_addr;
    logic [2:0] table_band;
    assign table_addr = addr[3];
    assign table_band = addr[2:0];

    typedef enum logic [3:0] {
        S_IDLE, S_BIAS, S_DIRECT, S_COUPLED, S_FALLBACK, S_PRESET, S_SEARCH, S_TRIM, S_TRACK, S_FAIL
    } step_t;

    step_t step;

    // reset synchronisers
    logic [1:0] rst_clk_pipe;
    logic       rst_clk_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_clk_pipe <= 2'b00;
        else        rst_clk_pipe <= {rst_clk_pipe[0], 1'b1};
    assign rst_clk_n = rst_clk_pipe[1];

    // fb is silent until the oscillator runs, so this side must reset without a clock
    logic [1:0] rst_fb_pipe;
    logic       rst_fb_n;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) rst_fb_pipe <= 2'b00;
        else        rst_fb_pipe <= {rst_fb_pipe[0], 1'b1};
    assign rst_fb_n = rst_fb_pipe[1];

    // free-running fb counter, crossing in gray code
    logic [COUNT_BITS-1:0] fb_binary, fb_gray, fb_next;
    assign fb_next = fb_binary + 1'b1;
    always_ff @(posedge fb or negedge rst_fb_n)
        if (!rst_fb_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end

    logic [COUNT_BITS-1:0] gray_meta, gray_sync, fb_now;
    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    for (genvar i = 0; i < COUNT_BITS; i++)
        assign fb_now[i] = ^(gray_sync >> i);

    logic [1:0] amp_pipe;
    logic       amp_ok_sync;
    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) amp_pipe <= 2'b00;
        else            amp_pipe <= {amp_pipe[0], amp_ok};
    assign amp_ok_sync = amp_pipe[1];

    // registers
    logic        enable, auto_recal;
    logic [1:0]  mode_req;
    logic        band_override, icp_override;
    logic [2:0]  band_forced;
    logic [4:0]  icp_forced;
    logic [39:0] icp_table;
    logic [7:0]  margin;
    logic [COUNT_BITS-1:0] count;
    logic        restart, switch_requested, lol_clear;

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            enable        <= 1'b0;
            n_sel         <= 1'b1;
            auto_recal    <= 1'b0;
            mode_req      <= 2'd0;
            band_override <= 1'b0;
            band_forced   <= START_BAND;
            icp_override  <= 1'b0;
            icp_forced    <= 5'd0;
            icp_table     <= ICP_TABLE_RESET;
            margin        <= 8'd4;

            restart          <= 1'b0;
            switch_requested <= 1'b0;
            lol_clear        <= 1'b0;
        end else begin
            restart          <= 1'b0;
            switch_requested <= 1'b0;
            lol_clear        <= 1'b0;
            if (we && table_addr)
                icp_table[table_band * 5 +: 5] <= wdata[4:0];
            else if (we)
                case (addr)
                    A_CTRL: begin
                        enable           <= wdata[0];
                        n_sel            <= wdata[1];
                        auto_recal       <= wdata[2];
                        restart          <= wdata[3];
                        mode_req         <= wdata[5:4];
                        switch_requested <= wdata[5:4] != mode_req;
                    end
                    A_BAND: {band_override, band_forced} <= wdata[3:0];
                    A_ICP:    {icp_override, icp_forced} <= wdata[5:0];
                    A_MARGIN: margin <= wdata;
                    A_STATUS: lol_clear <= wdata[6];
                endcase
        end

    // coupled unless direct is asked for
    logic target_mode;
    assign target_mode = mode_req != 2'd1;

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) rdata <= 8'h00;
        else if (table_addr)
            rdata <= {3'b000, icp_table[table_band * 5 +: 5]};
        else
            case (addr)
                A_CTRL:       rdata <= {2'b00, mode_req, 1'b0, auto_recal, n_sel, enable};
                A_BAND:       rdata <= {4'h0, band_override, band};
                A_ICP:        rdata <= {2'b00, icp_override, icp};
                A_MARGIN:     rdata <= margin;
                A_STATUS:     rdata <= {lock, lol_sticky, cal_fail, fallback, start_fail, state};
                A_COUNT_LOW:  rdata <= count[7:0];
                A_COUNT_HIGH: rdata <= {{(16 - COUNT_BITS){1'b0}}, count[COUNT_BITS-1:8]};
                default:      rdata <= 8'h00;
            endcase

    // windows of 256 clk cycles
    logic [7:0]            window_timer;
    logic                  window_end;
    logic [COUNT_BITS-1:0] window_base, window_count;
    assign window_end   = &window_timer;
    assign window_count = fb_now - window_base;

    logic signed [COUNT_BITS+1:0] error_now, sum, total;
    assign error_now = $signed({2'b00, window_count}) - TARGET;
    assign total     = sum + error_now;

    // band search
    logic signed [COUNT_BITS+1:0] best_error, low_error, distance;
    logic [2:0] best_band, chosen_band;
    logic       settling;
    assign distance    = error_now < 0 ? -error_now : error_now;
    assign chosen_band = distance < best_error ? band : best_band;

    // lock bookkeeping
    logic       in_band, lock_now;
    logic [1:0] good_windows;
    logic [4:0] unlocked_windows;
    logic [7:0] held_windows;
    assign in_band  = total <= 1 && total >= -1;
    assign lock_now = in_band && good_windows == LOCK_WINDOWS - 1;

    logic [7:0] step_timer;
    logic       switching, switch_pending;
    logic       recal_armed, recal_same;
    logic [2:0] recal_band;

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            step             <= S_IDLE;
            step_timer       <= '0;
            band             <= START_BAND;
            mode             <= 1'b0;
            cp_en            <= 1'b0;
            preset           <= 1'b1;
            vco_en           <= 1'b0;
            bias_en          <= 1'b0;
            pk_clr           <= 1'b1;
            lock             <= 1'b0;
            lol_sticky       <= 1'b0;
            cal_fail         <= 1'b0;
            fallback         <= 1'b0;
            start_fail       <= 1'b0;
            count            <= '0;
            window_timer     <= '0;
            window_base      <= '0;
            sum              <= '0;
            best_error       <= '0;
            best_band        <= '0;
            low_error        <= '0;
            settling         <= 1'b0;
            good_windows     <= '0;
            unlocked_windows <= '0;
            held_windows     <= '0;
            switching        <= 1'b0;
            switch_pending   <= 1'b0;
            recal_armed      <= 1'b0;
            recal_same       <= 1'b0;
            recal_band       <= '0;
        end else begin
            step_timer   <= step_timer + 1'b1;
            window_timer <= window_timer + 1'b1;
            if (window_end) begin
                count       <= window_count;
                window_base <= fb_now;
            end
            if (switch_requested) switch_pending <= 1'b1;
            if (lol_clear) lol_sticky <= 1'b0;

            case (step)
                S_IDLE: begin
                    bias_en <= 1'b0;
                    vco_en  <= 1'b0;
                    cp_en   <= 1'b0;
                    preset  <= 1'b1;
                    pk_clr  <= 1'b1;
                    mode    <= 1'b0;
                    band    <= START_BAND;
                    lock    <= 1'b0;
                    if (enable) begin
                        lol_sticky     <= 1'b0;
                        cal_fail       <= 1'b0;
                        fallback       <= 1'b0;
                        start_fail     <= 1'b0;
                        switch_pending <= 1'b0;
                        switching      <= 1'b0;
                        recal_armed    <= 1'b0;
                        recal_same     <= 1'b0;
                        bias_en        <= 1'b1;
                        step_timer     <= '0;
                        step           <= S_BIAS;
                    end
                end

                S_BIAS:
                    if (step_timer == BIAS_CYCLES - 1) begin
                        vco_en     <= 1'b1;
                        step_timer <= '0;
                        step       <= S_DIRECT;
                    end

                // pk_clr is held through the 200 ns of gate-bias settling after a mode change, and
                // amp_ok is read well over 100 ns after release, the detector's recovery time
                S_DIRECT: begin
                    if (step_timer == CLEAR_CYCLES - 1) pk_clr <= 1'b0;
                    if (step_timer == START_CYCLES - 1) begin
                        step_timer <= '0;
                        if (!amp_ok_sync) begin
                            start_fail <= 1'b1;
                            vco_en     <= 1'b0;
                            step       <= S_FAIL;
                        end else if (mode_req == 2'd1) begin
                            step <= S_PRESET;
                        end else begin
                            mode   <= 1'b1;
                            pk_clr <= 1'b1;
                            step   <= S_COUPLED;
                        end
                    end
                end

                S_COUPLED: begin
                    if (step_timer == CLEAR_CYCLES - 1) pk_clr <= 1'b0;
                    if (step_timer == START_CYCLES - 1) begin
                        step_timer <= '0;
                        if (amp_ok_sync) begin
                            step <= S_PRESET;
                        end else begin
                            mode     <= 1'b0;
                            pk_clr   <= 1'b1;
                            fallback <= 1'b1;
                            step     <= S_FALLBACK;
                        end
                    end
                end

                S_FALLBACK: begin
                    if (step_timer == CLEAR_CYCLES - 1) pk_clr <= 1'b0;
                    if (step_timer == CHECK_CYCLES - 1) begin
                        step_timer <= '0;
                        if (amp_ok_sync) begin
                            step <= S_PRESET;
                        end else begin
                            start_fail <= 1'b1;
                            vco_en     <= 1'b0;
                            step       <= S_FAIL;
                        end
                    end
                end

                S_PRESET: begin
                    cp_en      <= 1'b0;
                    preset     <= 1'b1;
                    pk_clr     <= 1'b0;
                    lock       <= 1'b0;
                    band       <= band_override ? band_forced : 3'd0;
                    best_error <= {1'b0, {(COUNT_BITS + 1){1'b1}}};
                    settling   <= 1'b1;
                    step_timer <= '0;
                    if (band_override) step <= S_TRIM;
                    else               step <= S_SEARCH;
                end

                S_SEARCH:
                    if (settling) begin
                        window_timer <= '0;
                        if (step_timer == SETTLE_CYCLES - 1) begin
                            settling    <= 1'b0;
                            window_base <= fb_now;
                        end
                    end else if (window_end) begin
                        step_timer <= '0;
                        settling   <= 1'b1;
                        best_error <= distance < best_error ? distance : best_error;
                        best_band  <= chosen_band;
                        if (band == 3'd0) low_error <= error_now;
                        if (band != 3'd7) begin
                            band <= band + 1'b1;
                        end else if (error_now + $signed({6'b0, margin}) < 0 ||
                                     low_error - $signed({6'b0, margin}) > 0) begin
                            cal_fail <= 1'b1;
                            step     <= S_FAIL;
                        end else begin
                            band        <= chosen_band;
                            recal_same  <= recal_armed && chosen_band == recal_band;
                            recal_armed <= 1'b0;
                            step        <= S_TRIM;
                        end
                    end

                S_TRIM: begin
                    window_timer     <= '0;
                    window_base      <= fb_now;
                    sum              <= '0;
                    good_windows     <= '0;
                    unlocked_windows <= '0;
                    held_windows     <= '0;
                    step             <= S_TRACK;
                end

                S_TRACK: begin
                    preset           <= 1'b0;
                    cp_en  <= 1'b1;

                    // lock detect on the running sum
                    if (window_end) begin
                        if (lock && !(total <= 2 && total >= -2)) begin
                            lock             <= 1'b0;
                            lol_sticky       <= 1'b1;
                            sum              <= '0;
                            good_windows     <= '0;
                            unlocked_windows <= '0;
                            held_windows     <= '0;
                            if (recal_same) begin
                                cal_fail <= 1'b1;
                                step     <= S_FAIL;
                                cp_en    <= 1'b0;
                                preset   <= 1'b1;
                            end else if (auto_recal) begin
                                recal_armed <= 1'b1;
                                recal_band  <= band;
                                switching   <= 1'b0;
                                step        <= S_PRESET;
                                cp_en       <= 1'b0;
                                preset      <= 1'b1;
                            end
                        end else if (lock) begin
                            sum          <= total;
                            held_windows <= held_windows + 1'b1;

                            // a band that has held lock this long is trusted again after a later slip
                            if (held_windows == HOLD_WINDOWS - 1) recal_same <= 1'b0;
                        end else begin
                            sum          <= in_band ? total : '0;
                            good_windows <= in_band ? good_windows + 1'b1 : 2'd0;
                            if (lock_now) begin
                                lock <= 1'b1;
                            end else begin
                                unlocked_windows <= unlocked_windows + 1'b1;
                                if (unlocked_windows == LOCK_TIMEOUT - 1) begin
                                    cal_fail <= 1'b1;
                                    step     <= S_FAIL;
                                    cp_en    <= 1'b0;
                                    preset   <= 1'b1;
                                end
                            end
                        end
                    end

                    // locked mode change, requalified after CHECK_CYCLES
                    if (switching) begin
                        if (step_timer == CLEAR_CYCLES - 1) pk_clr <= 1'b0;
                        if (step_timer == CHECK_CYCLES - 1) begin
                            switching <= 1'b0;
                            if (amp_ok_sync) begin
                                if (mode) fallback <= 1'b0;
                            end else if (mode) begin
                                mode       <= 1'b0;
                                pk_clr     <= 1'b1;
                                fallback   <= 1'b1;
                                switching  <= 1'b1;
                                step_timer <= '0;
                            end else begin
                                start_fail <= 1'b1;
                                lock       <= 1'b0;
                                vco_en     <= 1'b0;
                                step       <= S_FAIL;
                                cp_en      <= 1'b0;
                                preset     <= 1'b1;
                            end
                        end
                    end else if (switch_pending && !window_end) begin
                        switch_pending <= 1'b0;
                        if (target_mode != mode) begin
                            mode       <= target_mode;
                            pk_clr     <= 1'b1;
                            switching  <= 1'b1;
                            step_timer <= '0;
                        end
                    end
                end

                S_FAIL: begin
                    cp_en  <= 1'b0;
                    preset <= 1'b1;
                    lock   <= 1'b0;
                end

                default: step <= S_IDLE;
            endcase

            if (!enable || restart) begin
                step   <= S_IDLE;
                cp_en  <= 1'b0;
                preset <= 1'b1;
                lock   <= 1'b0;
            end
        end

    always_comb
        case (step)
            S_IDLE:                state = 3'd0;
            S_BIAS:                state = 3'd1;
            S_DIRECT:              state = 3'd2;
            S_COUPLED, S_FALLBACK: state = 3'd3;
            S_PRESET, S_SEARCH:    state = 3'd4;
            S_TRIM:                state = 3'd5;
            S_TRACK:               state = 3'd6;
            default:               state = 3'd7;
        endcase

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) icp <= ICP_TABLE_RESET[START_BAND * 5 +: 5];
        else            icp <= icp_override ? icp_forced : icp_table[band * 5 +: 5];

    assign amp_sel = mode;

endmodule
