// hadal-quad control logic

// The reference input is ref_clk because ref is a SystemVerilog keyword.
module hq_ctrl (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       dn,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       bb,
    output logic [7:0] rdata,
    output logic [2:0] band,
    output logic [2:0] div,
    output logic       bias_en,
    output logic [1:0] vc_force,
    output logic       pump_en,
    output logic       gate_en,
    output logic [7:0] dtc
);

    localparam logic [7:0] TARGET = 8'd32;
    localparam logic [5:0] WINDOW_CYCLES = 6'd32;
    localparam logic [5:0] SETTLE_CYCLES = 6'd16;
    localparam logic [5:0] BIAS_CYCLES = 6'd16;
    localparam logic [5:0] CLOSE_CYCLES = 6'd2;
    localparam logic [4:0] RESULT_TIMEOUT = 5'd24;
    localparam logic [2:0] LOCK_WINDOWS = 3'd4;
    localparam logic [2:0] BAD_WINDOWS = 3'd4;
    localparam logic [3:0] ABSENT_WINDOWS = 4'd8;
    localparam logic [5:0] PROBE_START = 6'd4;
    localparam logic [5:0] PROBE_END = 6'd24;

    localparam logic [3:0] ADDR_CTRL = 4'h0;
    localparam logic [3:0] ADDR_DIV = 4'h1;
    localparam logic [3:0] ADDR_BAND = 4'h2;
    localparam logic [3:0] ADDR_STATUS = 4'h3;
    localparam logic [3:0] ADDR_FRAC0 = 4'h4;
    localparam logic [3:0] ADDR_FRAC1 = 4'h5;
    localparam logic [3:0] ADDR_GAIN = 4'h6;

    // fractional-N accumulator and DTC gain calibration, bit-exact with hq/frac.py
    localparam logic [14:0] DITHER_SEED = 15'h2A5B;
    localparam logic [15:0] GAIN_RESET = 16'd112 << 8;
    localparam logic [15:0] FAST_STEP = 16'd256;
    localparam logic [15:0] MIDDLE_STEP = 16'd64;
    localparam logic [15:0] FINE_STEP = 16'd16;
    localparam logic [8:0] FAST_UPDATES = 9'd128;
    localparam logic [8:0] MIDDLE_UPDATES = 9'd256;
    localparam logic [15:0] LEARN_OFFSET = 16'h2000;
    localparam logic [8:0] LEARN_UPDATES = 9'd320;
    localparam logic [8:0] SETTLE_UPDATES = 9'd128;
    localparam logic [7:0] IDLE_CODE = 8'd0;

    localparam logic [1:0] FORCE_OFF = 2'd0;
    localparam logic [1:0] FORCE_MID = 2'd1;
    localparam logic [1:0] FORCE_LOW = 2'd2;
    localparam logic [1:0] FORCE_HIGH = 2'd3;

    typedef enum logic [3:0] {
        OFF, BIAS, SETTLE, WINDOW, RESULT, ACQUIRE, LOCKED, CLOSE, REF_WAIT, FAILED
    } state_t;

    typedef enum logic [1:0] {
        STEP, FOURTH, FAR_END, OVERRIDE
    } count_t;

    logic       rst_ref_n;
    state_t     state;
    count_t     kind;
    logic [5:0] timer;

    // registers
    logic       enable;
    logic       band_override;
    logic [2:0] override_band;
    logic [3:0] divide;
    logic       locked;
    logic       ref_lost;
    logic       lock_lost;
    logic       err;
    logic       recal_request;
    logic       frac_en;
    logic [15:0] fraction;

    // mode, N and F taken at the start of a calibration
    logic       frac_mode;
    logic [2:0] base_div;
    logic [15:0] fraction_used;
    logic       accumulator_start;
    logic       gear_restart;

    // accumulator and gain, on the falling edge
    logic [15:0] acc;
    logic [9:0] acc_previous;
    logic       last_dither;
    logic [14:0] lfsr;
    logic [15:0] gain;
    logic [8:0] updates;
    logic       residue_high;
    logic       carry;
    logic [15:0] accumulator_input;
    logic       learning;
    logic [8:0] learned;
    logic       adapt_enable;
    logic       adapt;
    logic       dither;
    logic [15:0] acc_now;
    logic       last_now;
    logic [15:0] input_now;
    logic       learning_now;
    logic [8:0] learned_now;
    logic       learn_low;
    logic [16:0] total;
    logic [15:0] gain_step;
    logic [15:0] gain_up;
    logic [15:0] gain_down;
    logic [15:0] gain_taken;
    logic [10:0] learn_scale;
    logic [15:0] gain_scaled;
    logic       take_fraction;
    logic       counting;
    logic [15:0] gain_next;
    logic [15:0] input_next;
    logic [9:0] residue_next;
    logic [7:0] code_next;
    logic [8:0] updates_now;
    logic       ready;

    // search
    logic [1:0] step;
    logic [7:0] upper_count;
    logic       upper_valid;
    logic       after_failure;
    logic [2:0] failed_band;
    logic       failed_short;
    logic       pump_on;
    logic       cal_fail;
    logic       lost_before;

    // trip classification
    logic       trip_span;
    logic       probing;
    logic       fast_armed;

    // lock windows
    logic [2:0] exact_windows;
    logic [2:0] bad_windows;
    logic [3:0] absent_windows;
    logic signed [2:0] error_sum;
    logic signed [4:0] acquire_trend;

    // counter crossing
    logic       boundary;
    logic       boundary_fall;
    logic [2:0] beat_count;
    logic [2:0] beat_next;
    logic [2:0] beat;
    logic       pending;
    logic [4:0] result_age;
    logic       echo;
    logic       echo_sync;
    logic [7:0] held_count;
    logic       held_gap;
    logic       trip;
    logic       trip_sync;
    logic       trip_ack;

    hq_reset_sync reset_sync (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

    // Launch the window boundary and the reference beat on the falling edge, half a period from the
    // lock point. The beat is a Gray count, so an fb clock below half the reference still sees it move.
    assign beat_next = beat_count + 3'd1;

    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            boundary_fall <= 1'b0;
            beat_count <= '0;
            beat <= '0;
        end else begin
            boundary_fall <= boundary;
            beat_count <= beat_next;
            beat <= beat_next ^ (beat_next >> 1);
        end
    end

    hq_fb_monitor monitor (
        .fb(fb),
        .rst_n(rst_n),
        .dn(dn),
        .beat(beat),
        .boundary(boundary_fall),
        .armed(pump_on),
        .fast_armed(fast_armed),
        .trip_ack(trip_ack),
        .echo(echo),
        .held_count(held_count),
        .held_gap(held_gap),
        .trip(trip)
    );

    hq_sync echo_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(echo), .q(echo_sync));
    hq_sync trip_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(trip), .q(trip_sync));

    // register writes
    logic       write_ctrl;
    logic       write_div;
    logic       write_band;
    logic       write_status;
    logic       write_frac0;
    logic       write_frac1;
    logic       divide_valid;
    logic       divide_new;
    logic [15:0] fraction_written;
    logic       fraction_new;
    logic       frac_refused;
    logic       ctrl_taken;
    logic       recal_write;
    logic       running;
    logic       trip_new;

    assign write_ctrl = we && addr == ADDR_CTRL;
    assign write_div = we && addr == ADDR_DIV;
    assign write_band = we && addr == ADDR_BAND;
    assign write_status = we && addr == ADDR_STATUS;
    assign write_frac0 = we && addr == ADDR_FRAC0;
    assign write_frac1 = we && addr == ADDR_FRAC1;
    assign fraction_written = write_frac0 ? {fraction[15:8], wdata} : {wdata, fraction[7:0]};

    // Refuse any write that would leave frac_en set with N = 12 and F > 0, since N + 1 would be 13.
    assign frac_refused = (write_div && wdata == 8'd12 && frac_en && fraction != 16'd0) ||
                          ((write_frac0 || write_frac1) && frac_en && divide == 4'd12 && fraction_written != 16'd0) ||
                          (write_ctrl && wdata[3] && divide == 4'd12 && fraction != 16'd0);
    assign divide_valid = wdata >= 8'd8 && wdata <= 8'd12 && !frac_refused;
    assign divide_new = write_div && divide_valid && wdata[3:0] != divide;
    assign fraction_new = (write_frac0 || write_frac1) && !frac_refused && fraction_written != fraction;
    assign ctrl_taken = write_ctrl && !frac_refused;
    assign running = state != OFF;
    assign recal_write = running && ((ctrl_taken && (wdata[1] || wdata[3] != frac_en)) || divide_new ||
                                     (fraction_new && frac_en));
    assign trip_new = trip_sync && !trip_ack;

    // Count results: held_count and held_gap are taken without a synchroniser, because they are
    // still for a whole window once the fb domain has echoed the boundary.
    logic       result_valid;
    logic [7:0] result_count;
    logic       result_gap;
    logic [7:0] distance;
    logic [7:0] upper_distance;
    logic [2:0] kept_band;
    logic [2:0] chosen_band;
    logic [1:0] far_end_force;
    logic       far_end_pass;
    logic       search_done;
    logic       search_failed;
    logic       repeat_band;
    logic       no_neighbour;
    logic [2:0] neighbour_band;
    logic signed [8:0] window_error;
    logic signed [8:0] error_next;
    logic       window_bad;
    logic signed [4:0] trend_next;
    logic       window_taken;
    logic       lock_slipped;
    logic       acquire_failed;
    logic       probe_failed;
    logic       lock_failure;
    logic       failure_short;

    always_comb begin
        result_valid = 1'b0;
        result_count = '0;
        result_gap = 1'b0;
        if (pending && echo_sync == boundary) begin
            result_valid = 1'b1;
            result_count = held_count;
            result_gap = held_gap;
        end else if (pending && result_age == RESULT_TIMEOUT) begin
            result_valid = 1'b1;
        end
        distance = result_count >= TARGET ? result_count - TARGET : TARGET - result_count;
        upper_distance = upper_count >= TARGET ? upper_count - TARGET : TARGET - upper_count;
        window_error = $signed({1'b0, result_count}) - $signed({1'b0, TARGET});
        window_bad = window_error > 9'sd1 || window_error < -9'sd1;
        error_next = 9'(error_sum) + window_error;
        trend_next = acquire_trend + (window_error > 9'sd0 ? 5'sd1 : window_error < 9'sd0 ? -5'sd1 : 5'sd0);

        // binary step: keep the bit while the band counts short
        kept_band = result_count >= TARGET ? band & ~(3'd1 << step) : band;

        // fourth count: the closer of this band and the one above it
        chosen_band = band;
        far_end_force = FORCE_OFF;
        if (kind == FOURTH) begin
            if (upper_valid && upper_distance < distance)
                chosen_band = band + 3'd1;
            else if (band == 3'd7 && result_count < TARGET)
                far_end_force = FORCE_HIGH;
            else if (band == 3'd0 && result_count > TARGET)
                far_end_force = FORCE_LOW;
        end

        // far end: one count of margin past the target
        far_end_pass = band == 3'd7 ? result_count >= TARGET + 8'd1 : result_count <= TARGET - 8'd1;
        search_done = kind == FAR_END ? far_end_pass : far_end_force == FORCE_OFF;

        // after a lock failure, the band that failed gives way to its neighbour on the side of its errors
        repeat_band = after_failure && chosen_band == failed_band;
        no_neighbour = failed_short ? failed_band == 3'd7 : failed_band == 3'd0;
        neighbour_band = failed_short ? failed_band + 3'd1 : failed_band - 3'd1;
        search_failed = (kind == FAR_END && !far_end_pass) || (search_done && repeat_band && no_neighbour);

        // Lock fails in the band: a second loss of lock since the last search, an acquisition that runs out of
        // windows, or fb still ahead of a beating reference when a relock probes it after a fast-path trip.
        window_taken = result_valid && !result_gap;
        lock_slipped = state == LOCKED && window_taken && (window_bad || error_next > 9'sd1 || error_next < -9'sd1);
        acquire_failed = state == ACQUIRE && window_taken &&
                         !(window_error == 9'sd0 && exact_windows == LOCK_WINDOWS - 3'd1) &&
                         ((window_bad && bad_windows == BAD_WINDOWS - 3'd1) || absent_windows == ABSENT_WINDOWS - 4'd1);
        probe_failed = state == REF_WAIT && trip_span && result_valid && !result_gap && probing;
        lock_failure = (lock_slipped && lost_before) || acquire_failed || probe_failed;
        failure_short = state == LOCKED ? error_next < 9'sd0 : state == ACQUIRE ? trend_next < 5'sd0 : 1'b0;
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= OFF;
            kind <= STEP;
            timer <= '0;
            enable <= 1'b1;
            band_override <= 1'b0;
            override_band <= '0;
            divide <= 4'd10;
            locked <= 1'b0;
            ref_lost <= 1'b0;
            lock_lost <= 1'b0;
            err <= 1'b0;
            recal_request <= 1'b0;
            frac_en <= 1'b0;
            fraction <= '0;
            frac_mode <= 1'b0;
            base_div <= 3'd2;
            fraction_used <= '0;
            accumulator_start <= 1'b0;
            gear_restart <= 1'b0;
            step <= '0;
            upper_count <= '0;
            upper_valid <= 1'b0;
            after_failure <= 1'b0;
            failed_band <= '0;
            failed_short <= 1'b0;
            pump_on <= 1'b0;
            lost_before <= 1'b0;
            trip_span <= 1'b0;
            probing <= 1'b0;
            exact_windows <= '0;
            bad_windows <= '0;
            absent_windows <= '0;
            error_sum <= '0;
            acquire_trend <= '0;
            boundary <= 1'b0;
            pending <= 1'b0;
            result_age <= '0;
            trip_ack <= 1'b0;
            band <= '0;
            div <= 3'd2;
            bias_en <= 1'b0;
            vc_force <= FORCE_OFF;
        end else begin
            trip_ack <= trip_sync;
            accumulator_start <= 1'b0;
            gear_restart <= 1'b0;

            // register port
            if (ctrl_taken) begin
                enable <= wdata[0];
                band_override <= wdata[2];
                frac_en <= wdata[3];
            end
            if ((write_div && !divide_valid) || frac_refused)
                err <= 1'b1;
            if (divide_new)
                divide <= wdata[3:0];
            if (fraction_new)
                fraction <= fraction_written;
            if (recal_write)
                recal_request <= 1'b1;
            if (write_band)
                override_band <= wdata[2:0];
            if (write_status) begin
                if (wdata[2])
                    ref_lost <= 1'b0;
                if (wdata[3])
                    lock_lost <= 1'b0;
                if (wdata[4])
                    err <= 1'b0;
            end
            // a trip outside acquisition and lock is taken as the reference's, without a probe
            if (trip_new && state != ACQUIRE && state != LOCKED)
                ref_lost <= 1'b1;

            // count results
            if (pending)
                result_age <= result_age + 5'd1;
            if (result_valid)
                pending <= 1'b0;

            // N + carry for the divider, one reference edge after the accumulator chose it
            if (frac_mode)
                div <= base_div + {2'd0, carry};

            if (!enable || (ctrl_taken && !wdata[0])) begin
                // converter off, and the gates with it
                state <= OFF;
                bias_en <= 1'b0;
                vc_force <= FORCE_OFF;
                pump_on <= 1'b0;
                locked <= 1'b0;
                recal_request <= 1'b0;
                after_failure <= 1'b0;
                lost_before <= 1'b0;
                trip_span <= 1'b0;
                probing <= 1'b0;
                pending <= 1'b0;
            end else if (trip_new && (state == ACQUIRE || state == LOCKED)) begin
                // hold band and V_C until the reference is back
                state <= REF_WAIT;
                pump_on <= 1'b0;
                locked <= 1'b0;
                pending <= 1'b0;
            end else if (recal_request && (state == SETTLE || state == WINDOW || state == RESULT ||
                                           state == ACQUIRE || state == LOCKED || state == FAILED)) begin
                state <= CLOSE;
                timer <= '0;
                pump_on <= 1'b0;
                locked <= 1'b0;
                pending <= 1'b0;
                recal_request <= 1'b0;
                after_failure <= 1'b0;
                trip_span <= 1'b0;
                probing <= 1'b0;
            end else if (lock_failure) begin
                state <= CLOSE;
                timer <= '0;
                pump_on <= 1'b0;
                locked <= 1'b0;
                pending <= 1'b0;
                trip_span <= 1'b0;
                probing <= 1'b0;
                if (state != ACQUIRE)
                    lock_lost <= 1'b1;
                if (kind == OVERRIDE || after_failure) begin
                    // an override band, or the band tried after a failure, has failed
                    state <= FAILED;
                end else begin
                    // search again, and note the side on which this band missed
                    after_failure <= 1'b1;
                    failed_band <= band;
                    failed_short <= failure_short;
                end
            end else begin
                case (state)
                    OFF: begin
                        // force V_mid with the bias, so V_C has settled by the first window
                        state <= BIAS;
                        timer <= '0;
                        bias_en <= 1'b1;
                        vc_force <= FORCE_MID;
                    end

                    BIAS, CLOSE: begin
                        timer <= timer + 6'd1;
                        if (timer == (state == BIAS ? BIAS_CYCLES : CLOSE_CYCLES) - 6'd1) begin
                            state <= SETTLE;
                            timer <= '0;
                            div <= 3'(divide - 4'd8);
                            vc_force <= FORCE_MID;

                            // the accumulator restarts from zero, and its gain's fast gear with a new N_frac
                            base_div <= 3'(divide - 4'd8);
                            fraction_used <= fraction;
                            frac_mode <= frac_en;
                            accumulator_start <= frac_en;
                            gear_restart <= frac_en && (!frac_mode || base_div != 3'(divide - 4'd8) ||
                                                        fraction_used != fraction);
                            upper_valid <= 1'b0;
                            lost_before <= 1'b0;

                            // A write on this cycle lands after div and band_override are taken, so it
                            // keeps its request and the calibration runs again through CLOSE.
                            recal_request <= recal_write;
                            if (band_override) begin
                                kind <= OVERRIDE;
                                band <= override_band;
                            end else begin
                                kind <= STEP;
                                step <= 2'd2;
                                band <= 3'd4;
                            end
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 6'd1;
                        if (timer == SETTLE_CYCLES - 6'd1) begin
                            timer <= '0;
                            if (kind == OVERRIDE) begin
                                state <= ACQUIRE;
                                vc_force <= FORCE_OFF;
                                pump_on <= 1'b1;
                                boundary <= ~boundary;
                                exact_windows <= '0;
                                bad_windows <= '0;
                                absent_windows <= '0;
                                acquire_trend <= '0;
                            end else begin
                                state <= WINDOW;
                                boundary <= ~boundary;
                            end
                        end
                    end

                    WINDOW: begin
                        timer <= timer + 6'd1;
                        if (timer == WINDOW_CYCLES - 6'd1) begin
                            state <= RESULT;
                            timer <= '0;
                            boundary <= ~boundary;
                            pending <= 1'b1;
                            result_age <= '0;
                        end
                    end

                    RESULT: begin
                        if (result_valid && result_gap) begin
                            // a reference gap stretched the window: count again
                            state <= SETTLE;
                            timer <= '0;
                        end else if (result_valid && kind == STEP) begin
                            state <= SETTLE;
                            timer <= '0;
                            if (result_count >= TARGET) begin
                                upper_count <= result_count;
                                upper_valid <= 1'b1;
                            end
                            if (step != 2'd0) begin
                                band <= kept_band | (3'd1 << (step - 2'd1));
                                step <= step - 2'd1;
                            end else begin
                                band <= kept_band;
                                kind <= FOURTH;
                            end
                        end else if (result_valid) begin
                            band <= chosen_band;
                            if (search_failed) begin
                                state <= FAILED;
                            end else if (search_done) begin
                                state <= ACQUIRE;
                                timer <= '0;
                                band <= repeat_band ? neighbour_band : chosen_band;
                                vc_force <= FORCE_OFF;
                                pump_on <= 1'b1;
                                boundary <= ~boundary;
                                exact_windows <= '0;
                                bad_windows <= '0;
                                absent_windows <= '0;
                                acquire_trend <= '0;
                            end else begin
                                // count the end band again at the far end of the window
                                state <= SETTLE;
                                timer <= '0;
                                kind <= FAR_END;
                                vc_force <= far_end_force;
                            end
                        end
                    end

                    ACQUIRE, LOCKED: begin
                        timer <= timer + 6'd1;
                        if (timer == WINDOW_CYCLES - 6'd1) begin
                            timer <= '0;
                            boundary <= ~boundary;
                            pending <= 1'b1;
                            result_age <= '0;
                        end
                        if (window_taken) begin
                            // a relock that has held phase through its probe leaves the trip to the reference
                            if (probing) begin
                                probing <= 1'b0;
                                ref_lost <= 1'b1;
                            end

                            if (state == LOCKED) begin
                                if (lock_slipped) begin
                                    // close the gates and relock in the same band, once
                                    state <= ACQUIRE;
                                    locked <= 1'b0;
                                    lock_lost <= 1'b1;
                                    lost_before <= 1'b1;
                                    exact_windows <= '0;
                                    bad_windows <= window_bad ? 3'd1 : 3'd0;
                                    absent_windows <= '0;
                                    acquire_trend <= '0;
                                end else begin
                                    error_sum <= error_next[2:0];
                                end
                            end else if (window_error == 9'sd0 && exact_windows == LOCK_WINDOWS - 3'd1) begin
                                state <= LOCKED;
                                locked <= 1'b1;
                                error_sum <= '0;
                            end else begin
                                exact_windows <= window_error == 9'sd0 ? exact_windows + 3'd1 : 3'd0;
                                bad_windows <= window_bad ? bad_windows + 3'd1 : 3'd0;
                                absent_windows <= absent_windows + 4'd1;
                                acquire_trend <= trend_next;
                            end
                        end
                    end

                    REF_WAIT: begin
                        if (!trip_span && !trip_sync && !trip_ack) begin
                            // close the count that spans the trip, to read whether the beat went stale in it
                            trip_span <= 1'b1;
                            boundary <= ~boundary;
                            pending <= 1'b1;
                            result_age <= '0;
                        end else if (trip_span && result_valid) begin
                            // Relock from the held band. A stale beat means the reference stopped; otherwise the
                            // fast path tripped with the reference beating, which is a missing edge or fb running
                            // ahead, and the relock's first window probes for the second.
                            state <= ACQUIRE;
                            timer <= '0;
                            pump_on <= 1'b1;
                            boundary <= ~boundary;
                            exact_windows <= '0;
                            bad_windows <= '0;
                            absent_windows <= '0;
                            acquire_trend <= '0;
                            trip_span <= 1'b0;
                            probing <= !result_gap;
                            if (result_gap)
                                ref_lost <= 1'b1;
                        end
                    end

                    FAILED: begin
                        vc_force <= FORCE_MID;
                        pump_on <= 1'b0;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // Arm the fast path in lock, and in the probe of a relock after a trip with the reference beating. The probe
    // opens four cycles into the relock, because the first fb edge after the pump restarts can hold dn high for
    // a whole period, and closes eight cycles before the window ends, so a trip it causes is seen before the
    // window's result.
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            fast_armed <= 1'b0;
        else
            fast_armed <= locked || (state == ACQUIRE && probing && timer >= PROBE_START && timer < PROBE_END);
    end

    assign cal_fail = state == FAILED;

    // a trip drops the pump and the gates at once, without waiting for the reference
    assign pump_en = pump_on && !trip;
    assign gate_en = ready && !trip;

    // Fractional-N accumulator, updated on the falling edge. dtc then has half a reference period to settle
    // before the edge it delays, and div follows on the next rising edge, half a period away from the
    // counter's load, which opens at fb's falling edge.

    // adapt only in lock, and never once a trip has reached the reference domain
    assign adapt_enable = frac_mode && locked && !trip_sync && !trip_ack;

    always_comb begin
        // a calibration start clears the sum and takes F, or F moved towards the middle to learn the gain
        acc_now = accumulator_start ? 16'd0 : acc;
        last_now = accumulator_start ? 1'b0 : last_dither;
        learned_now = accumulator_start ? 9'd0 : learned;
        learn_low = fraction_used < LEARN_OFFSET;
        if (accumulator_start) begin
            learning_now = fraction_used != 16'd0 && (learn_low || fraction_used >= 16'd0 - LEARN_OFFSET);
            input_now = !learning_now ? fraction_used : learn_low ? fraction_used + LEARN_OFFSET
                                                                  : fraction_used - LEARN_OFFSET;
        end else begin
            learning_now = learning;
            input_now = accumulator_input;
        end

        // Sign-LMS on the applied residue's upper half and bb, where the residue moves fast enough. Both steps
        // come from the gain register alone, so bb, which arrives late in the half period, only picks one.
        adapt = adapt_enable && input_now >= LEARN_OFFSET && input_now < 16'd0 - LEARN_OFFSET;
        updates_now = gear_restart ? 9'd0 : updates;
        gain_step = updates_now < FAST_UPDATES ? FAST_STEP : updates_now < MIDDLE_UPDATES ? MIDDLE_STEP : FINE_STEP;
        gain_up = gain > 16'hffff - gain_step ? 16'hffff : gain + gain_step;
        gain_down = gain < gain_step ? 16'd0 : gain - gain_step;

        // after the learning updates, take F and scale the gain by the ratio of the two N_frac
        case (3'(base_div + {2'd0, !learn_low}))
            3'd0: learn_scale = 11'd1024;
            3'd1: learn_scale = 11'd910;
            3'd2: learn_scale = 11'd819;
            3'd3: learn_scale = 11'd745;
            default: learn_scale = 11'd683;
        endcase
        gain_scaled = 16'((27'(gain) * 27'(learn_scale)) >> 16);
        if (learn_low)
            gain_taken = gain > 16'hffff - gain_scaled ? 16'hffff : gain + gain_scaled;
        else
            gain_taken = gain - gain_scaled;
        counting = learning_now && (adapt || learned_now >= LEARN_UPDATES);
        take_fraction = counting && learned_now == LEARN_UPDATES - 9'd1;

        gain_next = gain;
        input_next = input_now;
        if (take_fraction) begin
            gain_next = gain_taken;
            input_next = fraction_used;
        end else if (adapt) begin
            gain_next = residue_high != bb ? gain_up : gain_down;
        end

        // The counter loads div at fb's fall and runs the next fb period on it, so the modulus chosen now
        // sets the period that ends two reference edges after the next one. The code for the next edge
        // therefore comes from the accumulator as it was one update ago, and from the gain before this update.
        residue_next = ~acc_previous;
        code_next = 8'((26'(residue_next) * 26'(gain)) >> 18);

        // the input and the dither as d(k) - d(k-1); with no input the dither is off, so the sum never borrows
        dither = input_next != 16'd0 && lfsr[0];
        total = {1'b0, acc_now} + {1'b0, input_next} + {16'd0, dither} - {16'd0, last_now};
    end

    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            acc <= '0;
            acc_previous <= '0;
            last_dither <= 1'b0;
            lfsr <= DITHER_SEED;
            gain <= GAIN_RESET;
            updates <= '0;
            residue_high <= 1'b1;
            carry <= 1'b0;
            accumulator_input <= '0;
            learning <= 1'b0;
            learned <= '0;
            dtc <= IDLE_CODE;
        end else if (frac_mode) begin
            gain <= gain_next;
            updates <= adapt && updates_now != MIDDLE_UPDATES ? updates_now + 9'd1 : updates_now;
            residue_high <= residue_next[9];
            // IDLE_CODE while the pump is off, so that the edge on which it turns on reaches the PFD as in
            // integer mode, and the relock's probe reads fb's lead over a whole period
            dtc <= pump_on ? code_next : IDLE_CODE;
            if (input_next != 16'd0)
                lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            last_dither <= dither;
            acc_previous <= acc_now[15:6];
            acc <= total[15:0];
            carry <= total[16];
            accumulator_input <= input_next;
            learning <= learning_now && !(counting && learned_now == LEARN_UPDATES + SETTLE_UPDATES - 9'd1);
            learned <= counting ? learned_now + 9'd1 : learned_now;
        end else begin
            dtc <= IDLE_CODE;
            carry <= 1'b0;
            learning <= 1'b0;
        end
    end

    // STATUS.locked and the gates wait for the end of the learning, since the loop runs off F until then and
    // follows the step to F for SETTLE_UPDATES cycles
    assign ready = locked && !learning;

    // register reads
    always_comb begin
        case (addr)
            ADDR_CTRL: rdata = {4'd0, frac_en, band_override, 1'b0, enable};
            ADDR_DIV: rdata = {4'd0, divide};
            ADDR_BAND: rdata = {5'd0, band};
            ADDR_STATUS: rdata = {3'd0, err, lock_lost, ref_lost, cal_fail, ready};
            ADDR_FRAC0: rdata = fraction[7:0];
            ADDR_FRAC1: rdata = fraction[15:8];
            ADDR_GAIN: rdata = gain[15:8];
            default: rdata = '0;
        endcase
    end

endmodule
