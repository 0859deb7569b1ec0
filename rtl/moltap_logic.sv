// moltap sequencer and registers

module moltap_logic #(
    parameter int NB           = 6,
    parameter int SETTLE       = 16,
    parameter int TRACK_SETTLE = 16,
    parameter int WAKE_BLANK   = 4,
    parameter int ACQUIRE_MAX  = 200,
    parameter int TRIP_COUNT   = 2
) (
    input  logic          CLK_LOGIC,
    input  logic          RST_N,

    // lock flops and window comparators
    input  logic          D4,
    input  logic          D7,
    input  logic          D8,
    input  logic          D9,
    input  logic          HI,
    input  logic          LO,
    input  logic          STBY,

    // host register port
    input  logic          HOST_REQ,
    input  logic          HOST_WE,
    input  logic [1:0]    HOST_ADDR,
    input  logic [7:0]    HOST_WDATA,
    output logic          HOST_ACK,
    output logic [7:0]    HOST_RDATA,

    // to the analog part
    output logic [NB-1:0] B,
    output logic          PRE,
    output logic [1:0]    PRESEL,
    output logic          SHARE_EN,
    output logic          LINE_EN,

    // status
    output logic          LOCK,
    output logic          OOR_SHORT,
    output logic          OOR_LONG,
    output logic          HOP_REQ,
    output logic [3:0]    STATE
);

    localparam logic [NB-1:0] TOP = {NB{1'b1}};

    // A trip count saturates at TRIP_COUNT - 1, the only value that the lasting test reads.
    localparam int TRIP_MAX   = TRIP_COUNT - 1;
    localparam int TRIP_WIDTH = (TRIP_MAX > 1) ? $clog2(TRIP_MAX + 1) : 1;

    // presets
    localparam logic [1:0] SEL_VREFL = 2'd0;
    localparam logic [1:0] SEL_VSTAR = 2'd1;
    localparam logic [1:0] SEL_VQH   = 2'd2;
    localparam logic [1:0] SEL_VREFH = 2'd3;

    // states
    localparam logic [3:0] S_IDLE    = 4'd0;
    localparam logic [3:0] S_PROBE   = 4'd1;
    localparam logic [3:0] S_TRACK   = 4'd2;
    localparam logic [3:0] S_LOCKED  = 4'd3;
    localparam logic [3:0] S_HOPDROP = 4'd4;
    localparam logic [3:0] S_STBY    = 4'd5;
    localparam logic [3:0] S_WAKE    = 4'd6;
    localparam logic [3:0] S_OOR     = 4'd7;
    localparam logic [3:0] S_DROP    = 4'd8;
    localparam logic [3:0] S_TRIPPED = 4'd9;

    // what a probe decides once its preset has settled
    localparam logic [2:0] P_CHECK  = 3'd0;
    localparam logic [2:0] P_BAND0  = 3'd1;
    localparam logic [2:0] P_DOUBLE = 3'd2;
    localparam logic [2:0] P_BINARY = 3'd3;
    localparam logic [2:0] P_CENTRE = 3'd4;
    localparam logic [2:0] P_QH     = 3'd5;
    localparam logic [2:0] P_DOWN   = 3'd6;
    localparam logic [2:0] P_FINAL  = 3'd7;

    // registers
    localparam logic [1:0] A_CTRL    = 2'd0;
    localparam logic [1:0] A_BAND    = 2'd1;
    localparam logic [1:0] A_STATUS  = 2'd2;
    localparam logic [1:0] A_LOCKCFG = 2'd3;

    // reset: asynchronous assert, synchronous release
    logic [1:0] reset_pipe;
    logic       rst_i_n;

    always_ff @(posedge CLK_LOGIC or negedge RST_N) begin
        if (!RST_N) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_i_n = reset_pipe[1];

    // synchronise the analog and host inputs
    logic d4_s, d7_s, d8_s, d9_s, hi_s, lo_s, stby_pin_s, req_s;

    moltap_sync #(.WIDTH(8)) u_sync (
        .clk  (CLK_LOGIC),
        .rst_n(rst_i_n),
        .d    ({D4, D7, D8, D9, HI, LO, STBY, HOST_REQ}),
        .q    ({d4_s, d7_s, d8_s, d9_s, hi_s, lo_s, stby_pin_s, req_s})
    );

    // register file
    logic          ctrl_en, ctrl_stby, ctrl_recal, ctrl_hop_en, ctrl_override;
    logic [NB-1:0] band_override;
    logic [3:0]    lock_n_cfg, miss_m_cfg;
    logic          recal_taken;

    // gate the host registers to access cycles
    logic host_access, host_clk;

    assign host_access = req_s && !HOST_ACK;

    moltap_clkgate u_host_gate (.clk(CLK_LOGIC), .enable(host_access), .gclk(host_clk));

    // serve one access on each rising request
    always_ff @(posedge host_clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            ctrl_en       <= 1'b1;
            ctrl_stby     <= 1'b0;
            ctrl_hop_en   <= 1'b0;
            ctrl_override <= 1'b0;
            band_override <= '0;
            lock_n_cfg    <= 4'd8;
            miss_m_cfg    <= 4'd4;
            HOST_RDATA    <= 8'h00;
        end else begin
            if (HOST_WE) begin
                case (HOST_ADDR)
                    A_CTRL: begin
                        ctrl_en       <= HOST_WDATA[0];
                        ctrl_stby     <= HOST_WDATA[1];
                        ctrl_hop_en   <= HOST_WDATA[3];
                        ctrl_override <= HOST_WDATA[4];
                    end
                    A_BAND:    band_override <= HOST_WDATA[NB-1:0];
                    A_LOCKCFG: begin
                        lock_n_cfg <= HOST_WDATA[3:0];
                        miss_m_cfg <= HOST_WDATA[7:4];
                    end
                    default: ;
                endcase
            end
            case (HOST_ADDR)
                A_CTRL:    HOST_RDATA <= {3'b000, ctrl_override, ctrl_hop_en, ctrl_recal,
                                          ctrl_stby, ctrl_en};
                A_BAND:    HOST_RDATA <= 8'(B);
                A_STATUS:  HOST_RDATA <= {STATE, HOP_REQ, OOR_LONG, OOR_SHORT, LOCK};
                default:   HOST_RDATA <= {miss_m_cfg, lock_n_cfg};
            endcase
        end
    end

    // Keep ACK and the recalibration request on the free clock, because the sequencer clears the
    // request between accesses.
    always_ff @(posedge CLK_LOGIC or negedge rst_i_n) begin
        if (!rst_i_n) begin
            ctrl_recal <= 1'b0;
            HOST_ACK   <= 1'b0;
        end else begin
            if (recal_taken) ctrl_recal <= 1'b0;

            if (host_access) begin
                HOST_ACK <= 1'b1;
                if (HOST_WE && HOST_ADDR == A_CTRL)
                    ctrl_recal <= HOST_WDATA[2] | (ctrl_recal & !recal_taken);
            end else if (!req_s && HOST_ACK) begin
                HOST_ACK <= 1'b0;
            end
        end
    end

    // sequencer state
    // Keep the phase in three bits, because a one-hot recoding would add four gated flip-flops.
    (* fsm_encoding = "none" *) logic [2:0] phase_q;
    logic [NB-1:0] early_q, early_d, late_q, late_d, k0_q, k0_d;
    logic [7:0]    count_q, count_d;
    logic [3:0]    good_q, good_d, miss_q, miss_d;
    logic [TRIP_WIDTH-1:0] trip_q, trip_d;
    logic [3:0]    state_d;
    logic [1:0]    presel_d;
    logic          pre_d, share_d, line_d, lock_d, oor_short_d, oor_long_d, hop_req_d;

    logic          probe_go;
    logic [NB-1:0] probe_band;
    logic [1:0]    probe_sel;
    logic [2:0]    probe_phase;
    logic          search_go;

    logic          late_read, in_window, trip_now, trip_lasting, standby, hop_allowed;
    logic          good_check, acquired;
    logic [3:0]    good_next;
    logic [3:0]    lock_n, miss_m;
    logic [NB:0]   doubled;
    logic [NB-1:0] bin_early, bin_late;
    logic          hop_down_q, hop_down_d;
    logic          held_q, held_d;       // standby entered from a probe: repeat it on wake

    assign late_read = d8_s | d4_s;
    assign in_window = !d4_s && !d7_s && d9_s;
    assign trip_now  = hi_s | lo_s;

    // count good checks in a row toward LOCK
    assign good_check = in_window && !trip_now;
    assign good_next  = good_check ? good_q + 4'd1 : 4'd0;
    assign acquired   = good_check && ({1'b0, good_q} + 5'd1 >= {1'b0, lock_n});
    assign standby   = stby_pin_s | ctrl_stby;
    assign lock_n    = (lock_n_cfg == 4'd0) ? 4'd1 : lock_n_cfg;
    assign miss_m    = (miss_m_cfg == 4'd0) ? 4'd1 : miss_m_cfg;
    assign doubled   = {B, 1'b0};

    // Compare the saturated count without adding to it, so that a trip of any length past
    // TRIP_COUNT checks still counts as lasting.
    assign trip_lasting = trip_now && trip_q >= TRIP_WIDTH'(TRIP_MAX);

    // a granted hop needs a band to move to
    assign hop_allowed = ctrl_hop_en && !ctrl_override && (hi_s ? (B != '0) : (B != TOP));

    always @* begin
        state_d     = STATE;
        presel_d    = PRESEL;
        pre_d       = PRE;
        share_d     = SHARE_EN;
        line_d      = LINE_EN;
        lock_d      = LOCK;
        oor_short_d = OOR_SHORT;
        oor_long_d  = OOR_LONG;
        hop_req_d   = HOP_REQ;
        early_d     = early_q;
        late_d      = late_q;
        k0_d        = k0_q;
        count_d     = count_q;
        good_d      = good_q;
        miss_d      = miss_q;
        trip_d      = trip_q;
        hop_down_d  = hop_down_q;
        held_d      = held_q;
        bin_early   = early_q;
        bin_late    = late_q;
        probe_go    = 1'b0;
        probe_band  = B;
        probe_sel   = PRESEL;
        probe_phase = phase_q;
        search_go   = 1'b0;
        recal_taken = 1'b0;

        case (STATE)
            S_IDLE: begin
                if (ctrl_en) search_go = 1'b1;
            end

            S_PROBE: begin
                // Hold the probe in standby and repeat it after the wake. The stopped launch
                // freezes the lock flops, so no reading taken in standby may decide a band.
                if (standby) begin
                    state_d = S_STBY;
                    held_d  = 1'b1;
                    count_d = '0;
                end else if (count_q < 8'(SETTLE - 1)) begin
                    count_d = count_q + 8'd1;
                end else begin
                    case (phase_q)
                        // band 0 at the fast edge: late means the period is too short
                        P_CHECK: begin
                            if (late_read) begin
                                state_d     = S_OOR;
                                oor_short_d = 1'b1;
                                pre_d       = 1'b1;
                                presel_d    = SEL_VREFH;
                                line_d      = 1'b0;
                            end else begin
                                probe_go = 1'b1; probe_band = '0; probe_sel = SEL_VREFL;
                                probe_phase = P_BAND0;
                            end
                        end

                        P_BAND0: begin
                            if (late_read) begin
                                k0_d = '0;
                                probe_go = 1'b1; probe_band = '0; probe_sel = SEL_VSTAR;
                                probe_phase = P_CENTRE;
                            end else begin
                                early_d = '0;
                                probe_go = 1'b1; probe_band = NB'(1); probe_sel = SEL_VREFL;
                                probe_phase = P_DOUBLE;
                            end
                        end

                        // probes 1, 2, 4, ... up to the top band
                        P_DOUBLE: begin
                            if (late_read) begin
                                late_d = B;
                                if (B - early_q > NB'(1)) begin
                                    probe_go = 1'b1; probe_sel = SEL_VREFL;
                                    probe_band = NB'(({1'b0, early_q} + {1'b0, B}) >> 1);
                                    probe_phase = P_BINARY;
                                end else begin
                                    k0_d = B;
                                    probe_go = 1'b1; probe_band = B; probe_sel = SEL_VSTAR;
                                    probe_phase = P_CENTRE;
                                    if (B == TOP) begin
                                        probe_sel = SEL_VSTAR; probe_phase = P_FINAL;
                                    end
                                end
                            end else if (B == TOP) begin
                                state_d    = S_OOR;
                                oor_long_d = 1'b1;
                                line_d     = 1'b0;
                            end else begin
                                early_d = B;
                                probe_go = 1'b1; probe_sel = SEL_VREFL; probe_phase = P_DOUBLE;
                                probe_band = (doubled > {1'b0, TOP}) ? TOP : doubled[NB-1:0];
                            end
                        end

                        // binary search between the last early and the first late probe
                        P_BINARY: begin
                            bin_early = late_read ? early_q : B;
                            bin_late  = late_read ? B : late_q;
                            early_d   = bin_early;
                            late_d    = bin_late;
                            if (bin_late - bin_early > NB'(1)) begin
                                probe_go = 1'b1; probe_sel = SEL_VREFL; probe_phase = P_BINARY;
                                probe_band = NB'(({1'b0, bin_early} + {1'b0, bin_late}) >> 1);
                            end else begin
                                k0_d = bin_late;
                                probe_go = 1'b1; probe_band = k0_d; probe_sel = SEL_VSTAR;
                                probe_phase = (k0_d == TOP) ? P_FINAL : P_CENTRE;
                            end
                        end

                        // centring: first band from k0 up that is late at VSTAR
                        P_CENTRE: begin
                            if (late_read) begin
                                probe_go = 1'b1; probe_band = B;
                                if (B > k0_q) begin
                                    probe_sel = SEL_VQH; probe_phase = P_QH;
                                end else begin
                                    probe_sel = SEL_VSTAR; probe_phase = P_FINAL;
                                end
                            end else begin
                                probe_go = 1'b1; probe_band = B + NB'(1);
                                if (B + NB'(1) == TOP) begin
                                    probe_sel = SEL_VQH; probe_phase = P_QH;
                                end else begin
                                    probe_sel = SEL_VSTAR; probe_phase = P_CENTRE;
                                end
                            end
                        end

                        P_QH: begin
                            probe_go = 1'b1; probe_sel = SEL_VSTAR; probe_phase = P_FINAL;
                            probe_band = late_read ? B - NB'(1) : B;
                        end

                        // hop toward a faster band: walk down at VSTAR to the first early band
                        P_DOWN: begin
                            if (late_read && B != '0) begin
                                probe_go = 1'b1; probe_band = B - NB'(1); probe_sel = SEL_VSTAR;
                                probe_phase = P_DOWN;
                            end else if (late_read) begin
                                probe_go = 1'b1; probe_band = B; probe_sel = SEL_VSTAR;
                                probe_phase = P_FINAL;
                            end else begin
                                k0_d = B;
                                probe_go = 1'b1; probe_band = B + NB'(1); probe_sel = SEL_VQH;
                                probe_phase = P_QH;
                            end
                        end

                        // chosen band preset to VSTAR: release into tracking
                        default: begin
                            state_d = S_TRACK;
                            pre_d   = 1'b0;
                            share_d = 1'b1;
                            count_d = '0;
                            good_d  = '0;
                            miss_d  = '0;
                            trip_d  = '0;
                        end
                    endcase
                end
            end

            // acquire: LOCK after lock_n in-window checks in a row with VCTRL inside
            S_TRACK: begin
                if (standby) begin
                    state_d = S_STBY;
                    held_d  = 1'b0;
                    count_d = '0;
                end else if (count_q < 8'(TRACK_SETTLE)) begin
                    count_d = count_q + 8'd1;
                end else begin
                    good_d = good_next;
                    if (acquired) begin
                        state_d = S_LOCKED;
                        lock_d  = 1'b1;
                        miss_d  = '0;
                        trip_d  = '0;
                    end
                    count_d = count_q + 8'd1;
                    if (count_q >= 8'(TRACK_SETTLE + ACQUIRE_MAX)) begin
                        if (ctrl_override) begin
                            count_d = 8'(TRACK_SETTLE);
                        end else begin
                            search_go = 1'b1;
                        end
                    end
                end
            end

            S_LOCKED: begin
                trip_d = trip_now ? ((trip_q == TRIP_WIDTH'(TRIP_MAX)) ? trip_q : trip_q + 1'b1) : '0;
                miss_d = in_window ? 4'd0 : miss_q + 4'd1;
                if (!trip_now) hop_req_d = 1'b0;

                if (standby) begin
                    state_d   = S_STBY;
                    held_d    = 1'b0;
                    lock_d    = 1'b0;
                    hop_req_d = 1'b0;
                    count_d   = '0;
                end else if (!in_window && {1'b0, miss_q} + 5'd1 >= {1'b0, miss_m}) begin
                    // loss of lock: full search
                    lock_d    = 1'b0;
                    hop_req_d = 1'b0;
                    if (ctrl_override) begin
                        state_d = S_TRACK;
                        count_d = '0;
                        good_d  = '0;
                    end else begin
                        search_go = 1'b1;
                    end
                end else if (trip_lasting) begin
                    if (hop_allowed) begin
                        // drop LOCK a whole cycle before the band moves
                        state_d    = S_HOPDROP;
                        hop_down_d = hi_s;
                        lock_d     = 1'b0;
                        hop_req_d = 1'b0;
                    end else begin
                        // Drop LOCK but keep tracking on this band. Past a window edge the loop's
                        // root leaves its range long before D7 and D9 leave the lock window.
                        state_d   = S_TRIPPED;
                        lock_d    = 1'b0;
                        hop_req_d = 1'b1;
                        good_d    = '0;
                    end
                end
            end

            // trip without a hop: track the same band with LOCK low
            S_TRIPPED: begin
                trip_d = trip_now ? ((trip_q == TRIP_WIDTH'(TRIP_MAX)) ? trip_q : trip_q + 1'b1) : '0;
                miss_d = in_window ? 4'd0 : miss_q + 4'd1;
                if (!trip_now) hop_req_d = 1'b0;

                if (standby) begin
                    state_d   = S_STBY;
                    held_d    = 1'b0;
                    hop_req_d = 1'b0;
                    count_d   = '0;
                end else if (!in_window && {1'b0, miss_q} + 5'd1 >= {1'b0, miss_m}) begin
                    // loss of lock: full search
                    hop_req_d = 1'b0;
                    if (ctrl_override) begin
                        state_d = S_TRACK;
                        count_d = '0;
                        good_d  = '0;
                    end else begin
                        search_go = 1'b1;
                    end
                end else if (trip_lasting) begin
                    good_d = '0;
                    if (hop_allowed) begin
                        state_d    = S_HOPDROP;
                        hop_down_d = hi_s;
                        hop_req_d  = 1'b0;
                    end else begin
                        hop_req_d = 1'b1;
                    end
                end else begin
                    // re-acquire as in track
                    good_d = good_next;
                    if (acquired) begin
                        state_d = S_LOCKED;
                        lock_d  = 1'b1;
                        miss_d  = '0;
                        trip_d  = '0;
                    end
                end
            end

            S_HOPDROP: begin
                probe_go = 1'b1; probe_sel = SEL_VSTAR;
                if (hop_down_q) begin
                    probe_band = B - NB'(1); probe_phase = P_DOWN;
                end else begin
                    k0_d = B;
                    probe_band = B + NB'(1);
                    probe_phase = (B + NB'(1) == TOP) ? P_QH : P_CENTRE;
                    if (B + NB'(1) == TOP) probe_sel = SEL_VQH;
                end
            end

            // LOCK is low now: start the full search
            S_DROP: begin
                search_go = 1'b1;
            end

            // standby: band kept, checks and trips ignored; a held probe keeps PRE and its preset
            S_STBY: begin
                lock_d = 1'b0;
                if (ctrl_stby) begin
                    share_d = 1'b0;
                    if (!SHARE_EN) line_d = 1'b0;
                end
                if (!standby && held_q) begin
                    // repeat the held probe from the start of its settling, share still off
                    state_d = S_PROBE;
                    held_d  = 1'b0;
                    line_d  = 1'b1;
                    count_d = '0;
                end else if (!standby) begin
                    state_d = S_WAKE;
                    share_d = 1'b1;
                    line_d  = 1'b1;
                    count_d = '0;
                end
            end

            S_WAKE: begin
                if (standby) begin
                    state_d = S_STBY;
                    held_d  = 1'b0;
                end else if (count_q < 8'(WAKE_BLANK - 1)) begin
                    count_d = count_q + 8'd1;
                end else begin
                    state_d = S_TRACK;
                    count_d = 8'(TRACK_SETTLE);
                    good_d  = '0;
                end
            end

            // out of range: wait for a recalibration request
            default: ;
        endcase

        // host requests
        if (STATE != S_IDLE && ctrl_recal) begin
            search_go   = 1'b1;
            recal_taken = 1'b1;
        end
        if (STATE == S_IDLE && ctrl_recal) recal_taken = 1'b1;
        if (!ctrl_en) begin
            state_d   = S_IDLE;
            presel_d  = SEL_VREFH;
            pre_d     = 1'b1;
            share_d   = 1'b0;
            line_d    = 1'b0;
            lock_d    = 1'b0;
            hop_req_d = 1'b0;
            search_go = 1'b0;
            probe_go  = 1'b0;
        end

        // drop LOCK a whole cycle before a search moves the band
        if (search_go && LOCK) begin
            search_go = 1'b0;
            probe_go  = 1'b0;
            state_d   = S_DROP;
            lock_d    = 1'b0;
            hop_req_d = 1'b0;
        end

        // start a full search from band 0 at the fast edge
        if (search_go) begin
            lock_d      = 1'b0;
            hop_req_d   = 1'b0;
            oor_short_d = 1'b0;
            oor_long_d  = 1'b0;
            probe_go    = 1'b1;
            if (ctrl_override) begin
                probe_band = band_override; probe_sel = SEL_VSTAR; probe_phase = P_FINAL;
            end else begin
                probe_band = '0; probe_sel = SEL_VREFH; probe_phase = P_CHECK;
            end
        end

        // load a band and preset, then wait for it to settle
        if (probe_go) begin
            state_d  = S_PROBE;
            presel_d = probe_sel;
            pre_d    = 1'b1;
            share_d  = 1'b0;
            line_d   = 1'b1;
            count_d  = '0;
        end
    end

    // gate the search, band and count registers to the cycles that can change them
    logic search_step, count_step;
    logic search_clk, band_clk, count_clk;

    assign search_step = (STATE == S_PROBE && count_q >= 8'(SETTLE - 1)) || STATE == S_HOPDROP;
    assign count_step  = STATE == S_PROBE || STATE == S_TRACK || STATE == S_STBY
                         || STATE == S_WAKE || state_d != STATE || probe_go;

    moltap_clkgate u_search_gate (.clk(CLK_LOGIC), .enable(search_step), .gclk(search_clk));
    moltap_clkgate u_band_gate   (.clk(CLK_LOGIC), .enable(probe_go),    .gclk(band_clk));
    moltap_clkgate u_count_gate  (.clk(CLK_LOGIC), .enable(count_step),  .gclk(count_clk));

    always_ff @(posedge CLK_LOGIC or negedge rst_i_n) begin
        if (!rst_i_n) begin
            STATE      <= S_IDLE;
            PRESEL     <= SEL_VREFH;
            PRE        <= 1'b1;
            SHARE_EN   <= 1'b0;
            LINE_EN    <= 1'b0;
            LOCK       <= 1'b0;
            OOR_SHORT  <= 1'b0;
            OOR_LONG   <= 1'b0;
            HOP_REQ    <= 1'b0;
            good_q     <= '0;
            miss_q     <= '0;
            trip_q     <= '0;
            hop_down_q <= 1'b0;
            held_q     <= 1'b0;
        end else begin
            STATE      <= state_d;
            PRESEL     <= presel_d;
            PRE        <= pre_d;
            SHARE_EN   <= share_d;
            LINE_EN    <= line_d;
            LOCK       <= lock_d;
            OOR_SHORT  <= oor_short_d;
            OOR_LONG   <= oor_long_d;
            HOP_REQ    <= hop_req_d;
            good_q     <= good_d;
            miss_q     <= miss_d;
            trip_q     <= trip_d;
            hop_down_q <= hop_down_d;
            held_q     <= held_d;
        end
    end

    always_ff @(posedge search_clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            early_q <= '0;
            late_q  <= '0;
            k0_q    <= '0;
        end else begin
            early_q <= early_d;
            late_q  <= late_d;
            k0_q    <= k0_d;
        end
    end

    // load a probe's band and phase
    always_ff @(posedge band_clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            B       <= '0;
            phase_q <= P_CHECK;
        end else begin
            B       <= probe_band;
            phase_q <= probe_phase;
        end
    end

    always_ff @(posedge count_clk or negedge rst_i_n) begin
        if (!rst_i_n) count_q <= '0;
        else          count_q <= count_d;
    end

endmodule

// Latch-based clock gate

module moltap_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic enable_latched;

    // hold the enable while the clock is high, so that gclk has no glitch
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
`endif

endmodule
