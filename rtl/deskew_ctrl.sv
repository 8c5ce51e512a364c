// Deskew loop controller

module deskew_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate_req,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic       in_fine,
    input  logic       in_coarse,
    input  logic       harm,
    input  logic       ref_ok,
    output logic [2:0] band,
    output logic       pre_s,
    output logic       pre_l,
    output logic       pre_m,
    output logic       pump_en,
    output logic       arm,
    output logic       trial,
    output logic       spine_en,
    output logic       lock,
    output logic       cal_fail,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

    // Timing in clk_div cycles
    localparam int BIAS_WAIT_CYCLES = 4000;
    localparam int PRESET_CYCLES = 1;
    localparam int TRIAL_BLANK = 3;
    localparam int TRACK_BLANK = 4;
    localparam int TRIAL_CYCLES = 16;
    localparam int ACQUIRE_LIMIT = 200;
    localparam int OUTSIDE_LIMIT = 8;

    // The lock count leaves the acquisition 72 cycles for blanking, synchronisers and settling
    localparam int LOCK_N_MAX = ACQUIRE_LIMIT - 72;

    // Register map
    localparam logic [3:0] ADDR_STATUS = 4'h0;
    localparam logic [3:0] ADDR_BAND = 4'h1;
    localparam logic [3:0] ADDR_OVERRIDE = 4'h2;
    localparam logic [3:0] ADDR_LOCK_N = 4'h3;
    localparam logic [3:0] ADDR_LOCK_M = 4'h4;
    localparam logic [3:0] ADDR_COMMAND = 4'h6;

    typedef enum logic [3:0] {
        WAIT         = 4'd0,
        TRIAL_PRESET = 4'd1,
        TRIAL        = 4'd2,
        ACQ_PRESET   = 4'd3,
        ACQUIRE      = 4'd4,
        TRACK        = 4'd5,
        STEP_PRESET  = 4'd6,
        HOLD_STOP    = 4'd7,
        HOLD         = 4'd8,
        HOLD_PRESET  = 4'd9,
        FAIL         = 4'd10
    } state_t;

    // Release the reset synchronously
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // A lost reference clears its own synchroniser at once, because clk_div stops with it. The lock flag,
    // its counters and the input synchronisers are cleared from ref_s, so they are released two edges after
    // the reference returns, once the sequencer has left its old state.
    logic reference_n;
    logic [1:0] ref_pipe;
    logic ref_s;

    assign reference_n = reset_n & ref_ok;

    always_ff @(posedge clk or negedge reference_n) begin
        if (!reference_n) ref_pipe <= 2'b00;
        else              ref_pipe <= {ref_pipe[0], 1'b1};
    end

    assign ref_s = ref_pipe[1];

    // Synchronise the asynchronous inputs
    logic [1:0] gate_pipe, hi_pipe, lo_pipe, fine_pipe, coarse_pipe, harm_pipe;

    always_ff @(posedge clk or negedge ref_s) begin
        if (!ref_s) begin
            gate_pipe   <= 2'b00;
            hi_pipe     <= 2'b00;
            lo_pipe     <= 2'b00;
            fine_pipe   <= 2'b00;
            coarse_pipe <= 2'b00;
            harm_pipe   <= 2'b00;
        end else begin
            gate_pipe   <= {gate_pipe[0], gate_req};
            hi_pipe     <= {hi_pipe[0], win_hi};
            lo_pipe     <= {lo_pipe[0], win_lo};
            fine_pipe   <= {fine_pipe[0], in_fine};
            coarse_pipe <= {coarse_pipe[0], in_coarse};
            harm_pipe   <= {harm_pipe[0], harm};
        end
    end

    logic gate_s, hi_s, lo_s, fine_s, coarse_s, harm_s;
    assign gate_s   = gate_pipe[1];
    assign hi_s     = hi_pipe[1];
    assign lo_s     = lo_pipe[1];
    assign fine_s   = fine_pipe[1];
    assign coarse_s = coarse_pipe[1];
    assign harm_s   = harm_pipe[1];

    // Registers
    logic       override_en;
    logic [2:0] override_band;
    logic [7:0] lock_n, lock_m;
    logic       restart;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            override_en   <= 1'b0;
            override_band <= 3'd0;
            lock_n        <= 8'd4;
            lock_m        <= 8'd4;
            restart       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_OVERRIDE: {override_en, override_band} <= reg_wdata[3:0];
                    ADDR_LOCK_N:   lock_n <= reg_wdata == 8'd0 ? 8'd1
                                           : reg_wdata > 8'(LOCK_N_MAX) ? 8'(LOCK_N_MAX) : reg_wdata;
                    ADDR_LOCK_M:   lock_m <= reg_wdata == 8'd0 ? 8'd1 : reg_wdata;
                    ADDR_COMMAND:  restart <= reg_wdata[0];
                    default: ;
                endcase
            end
        end
    end

    // Sequencer state
    state_t     state, state_d;
    logic [2:0] band_d;
    logic [11:0] wait_count, wait_count_d;
    logic [7:0] timer, timer_d;
    logic [2:0] blank, blank_d;
    logic       seen_inside, seen_inside_d;
    logic       went_faster, went_faster_d, went_slower, went_slower_d;
    logic       harm_read, harm_read_d;
    logic       fail_d;
    logic       pre_s_d, pre_l_d, pre_m_d;
    logic       settled, beyond, quiet, counting, holding, harmonic;

    assign settled = !hi_s && !lo_s;
    assign beyond  = hi_s || lo_s;
    assign quiet   = blank == 3'd0;
    assign holding = state == HOLD_STOP || state == HOLD || state == HOLD_PRESET;

    // Read harm once, at the acquisition's first fine sample. The taps cross T/2 at a late error of the
    // output path's delay, which a band step or a relock can reach on a good part.
    assign harmonic = state == ACQUIRE && quiet && fine_s && !harm_read && harm_s;

    // A restart written in hold waits for gate_req to fall, so a stopped core's spine stays stopped
    logic restart_held, restart_now;

    assign restart_now = (restart || restart_held) && !(holding && gate_s);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                   restart_held <= 1'b0;
        else if (restart_now || !ref_s) restart_held <= 1'b0;
        else if (restart)               restart_held <= 1'b1;
    end

    // A new step needs both comparators inside first, so the loop's own transient after a step can't repeat it.
    // A step back against the last one, or a vctrl held outside for a while, is not such a transient, and
    // waiting for an inside reading there would leave vctrl outside the window for good.
    logic [3:0] outside_count;
    logic       stuck_outside, may_step_faster, may_step_slower;

    assign stuck_outside   = outside_count >= 4'(OUTSIDE_LIMIT);
    assign may_step_faster = quiet && (seen_inside || went_slower || stuck_outside);
    assign may_step_slower = quiet && (seen_inside || went_faster || stuck_outside);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                                 outside_count <= 4'd0;
        else if (state != TRACK || !quiet || settled) outside_count <= 4'd0;
        else if (!stuck_outside)                      outside_count <= outside_count + 4'd1;
    end

    always_comb begin
        state_d       = state;
        band_d        = band;
        wait_count_d  = wait_count;
        timer_d       = timer;
        blank_d       = quiet ? 3'd0 : blank - 3'd1;
        seen_inside_d = seen_inside || (quiet && settled);
        harm_read_d   = harm_read || (state == ACQUIRE && quiet && fine_s);
        went_faster_d = went_faster && (state == STEP_PRESET || (state == TRACK && !seen_inside_d));
        went_slower_d = went_slower && (state == STEP_PRESET || (state == TRACK && !seen_inside_d));
        fail_d        = cal_fail;
        pre_s_d       = 1'b0;
        pre_l_d       = 1'b0;
        pre_m_d       = 1'b0;

        case (state)
            WAIT: begin
                wait_count_d = wait_count + 12'd1;
                if (wait_count >= 12'(BIAS_WAIT_CYCLES - 1)) begin
                    timer_d = 8'd0;
                    if (override_en) begin
                        state_d = ACQ_PRESET;
                        band_d  = override_band;
                    end else begin
                        state_d = TRIAL_PRESET;
                        band_d  = 3'd0;
                    end
                end
            end

            TRIAL_PRESET: begin
                timer_d = timer + 8'd1;
                if (timer == 8'(PRESET_CYCLES - 1)) begin
                    state_d = TRIAL;
                    timer_d = 8'd0;
                    blank_d = 3'(TRIAL_BLANK);
                end
            end

            // Leave at the first fresh sample outside the window
            TRIAL: begin
                if (quiet) begin
                    timer_d = timer + 8'd1;
                    if ((lo_s && band == 3'd7) || hi_s) begin
                        state_d = FAIL;
                        fail_d  = 1'b1;
                    end else if (lo_s) begin
                        state_d = TRIAL_PRESET;
                        band_d  = band + 3'd1;
                        timer_d = 8'd0;
                    end else if (timer == 8'(TRIAL_CYCLES - 1)) begin
                        state_d = ACQ_PRESET;
                        timer_d = 8'd0;
                    end
                end
            end

            ACQ_PRESET: begin
                timer_d = timer + 8'd1;
                if (timer == 8'(PRESET_CYCLES - 1)) begin
                    state_d     = ACQUIRE;
                    timer_d     = 8'd0;
                    blank_d     = 3'(TRIAL_BLANK);
                    harm_read_d = 1'b0;
                end
            end

            // An acquisition that leaves the window, never locks or holds a harmonic fails, since a retry
            // would repeat the search
            ACQUIRE: begin
                timer_d = timer + 8'd1;
                if (harmonic) begin
                    state_d = FAIL;
                    fail_d  = 1'b1;
                end else if (lock) begin
                    state_d       = TRACK;
                    blank_d       = 3'(TRACK_BLANK);
                    seen_inside_d = 1'b0;
                end else if ((quiet && beyond) || timer == 8'(ACQUIRE_LIMIT - 1)) begin
                    state_d = FAIL;
                    fail_d  = 1'b1;
                end
            end

            // Step one band at a window edge, on fresh samples only. Both steps preset the middle level,
            // because adjacent bands overlap by about half a span, so either end level starts the new band
            // up to 0.6 UI from T.
            TRACK: begin
                if (may_step_faster && hi_s && band != 3'd0) begin
                    state_d       = STEP_PRESET;
                    band_d        = band - 3'd1;
                    pre_m_d       = 1'b1;
                    timer_d       = 8'd0;
                    went_faster_d = 1'b1;
                    went_slower_d = 1'b0;
                end else if (may_step_slower && lo_s && band != 3'd7) begin
                    state_d       = STEP_PRESET;
                    band_d        = band + 3'd1;
                    pre_m_d       = 1'b1;
                    timer_d       = 8'd0;
                    went_faster_d = 1'b0;
                    went_slower_d = 1'b1;
                end else if (quiet && gate_s) begin
                    state_d = HOLD_STOP;
                end
            end

            STEP_PRESET: begin
                timer_d = timer + 8'd1;
                pre_m_d = pre_m;
                if (timer == 8'(PRESET_CYCLES - 1)) begin
                    state_d       = TRACK;
                    pre_m_d       = 1'b0;
                    blank_d       = 3'(TRACK_BLANK);
                    seen_inside_d = 1'b0;
                end
            end

            // Stop the pump and disarm a cycle before the spine gate closes
            HOLD_STOP: begin
                state_d = HOLD;
                blank_d = 3'(TRIAL_BLANK);
            end

            // Refresh a vctrl that has leaked out of the window, and release with spine_en and arm together
            HOLD: begin
                if (quiet && hi_s) begin
                    state_d = HOLD_PRESET;
                    pre_s_d = 1'b1;
                    timer_d = 8'd0;
                end else if (quiet && lo_s) begin
                    state_d = HOLD_PRESET;
                    pre_l_d = 1'b1;
                    timer_d = 8'd0;
                end else if (!gate_s) begin
                    state_d       = TRACK;
                    blank_d       = 3'(TRACK_BLANK);
                    seen_inside_d = 1'b0;
                end
            end

            HOLD_PRESET: begin
                timer_d = timer + 8'd1;
                pre_s_d = pre_s;
                pre_l_d = pre_l;
                if (timer == 8'(PRESET_CYCLES - 1)) begin
                    state_d = HOLD;
                    pre_s_d = 1'b0;
                    pre_l_d = 1'b0;
                    blank_d = 3'(TRIAL_BLANK);
                end
            end

            FAIL: ;

            default: state_d = WAIT;
        endcase

        // Restart on a returning reference or on command
        if (!ref_s || restart_now) begin
            state_d      = WAIT;
            wait_count_d = 12'd0;
            timer_d      = 8'd0;
            fail_d       = 1'b0;
            pre_s_d      = 1'b0;
            pre_l_d      = 1'b0;
            pre_m_d      = 1'b0;
        end

        // The search and acquisition presets hold pre_s for their whole length
        if (state_d == TRIAL_PRESET || state_d == ACQ_PRESET) pre_s_d = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= WAIT;
            band        <= 3'd0;
            wait_count  <= 12'd0;
            timer       <= 8'd0;
            blank       <= 3'd0;
            seen_inside <= 1'b0;
            harm_read   <= 1'b0;
            went_faster <= 1'b0;
            went_slower <= 1'b0;
            cal_fail    <= 1'b0;
            pre_s       <= 1'b0;
            pre_l       <= 1'b0;
            pre_m       <= 1'b0;
            pump_en     <= 1'b0;
            arm         <= 1'b0;
            trial       <= 1'b0;
            spine_en    <= 1'b0;
        end else begin
            state       <= state_d;
            band        <= band_d;
            wait_count  <= wait_count_d;
            timer       <= timer_d;
            blank       <= blank_d;
            seen_inside <= seen_inside_d;
            harm_read   <= harm_read_d;
            went_faster <= went_faster_d;
            went_slower <= went_slower_d;
            cal_fail    <= fail_d;
            pre_s       <= pre_s_d;
            pre_l       <= pre_l_d;
            pre_m       <= pre_m_d;
            pump_en     <= state_d == TRIAL || state_d == ACQUIRE || state_d == TRACK;
            arm         <= state_d == TRIAL || state_d == ACQUIRE || state_d == TRACK;
            trial       <= state_d == TRIAL_PRESET || state_d == TRIAL || state_d == ACQ_PRESET || state_d == ACQUIRE;
            spine_en    <= !(state_d == WAIT || state_d == HOLD || state_d == HOLD_PRESET || (state_d == FAIL && gate_s));
        end
    end

    // Lock flag, with counting paused in presets, hold and blanking
    logic [7:0] fine_count, miss_count;
    logic       lock_d;

    assign counting = (state == ACQUIRE || state == TRACK) && quiet;

    always_ff @(posedge clk or negedge ref_s) begin
        if (!ref_s) begin
            fine_count <= 8'd0;
            miss_count <= 8'd0;
            lock       <= 1'b0;
        end else if (state == WAIT || state == FAIL || restart_now || harmonic) begin
            fine_count <= 8'd0;
            miss_count <= 8'd0;
            lock       <= 1'b0;
        end else if (counting) begin
            fine_count <= fine_s ? (fine_count == 8'hff ? fine_count : fine_count + 8'd1) : 8'd0;
            miss_count <= coarse_s ? 8'd0 : (miss_count == 8'hff ? miss_count : miss_count + 8'd1);
            lock       <= lock_d;
        end
    end

    always_comb begin
        lock_d = lock;
        if (!lock && fine_s && fine_count + 8'd1 >= lock_n) lock_d = 1'b1;
        if (lock && !coarse_s && miss_count + 8'd1 >= lock_m) lock_d = 1'b0;
    end

    // Read back
    always_comb begin
        case (reg_addr)
            ADDR_STATUS:   reg_rdata = {state, 1'b0, ref_s, cal_fail, lock};
            ADDR_BAND:     reg_rdata = {5'd0, band};
            ADDR_OVERRIDE: reg_rdata = {4'd0, override_en, override_band};
            ADDR_LOCK_N:   reg_rdata = lock_n;
            ADDR_LOCK_M:   reg_rdata = lock_m;
            default:       reg_rdata = 8'd0;
        endcase
    end

endmodule
