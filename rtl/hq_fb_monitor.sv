// Frequency counter and reference watchdog

module hq_fb_monitor (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       dn,
    input  logic [2:0] beat,
    input  logic       boundary,
    input  logic       armed,
    input  logic       fast_armed,
    input  logic       trip_ack,
    output logic       echo,
    output logic [7:0] held_count,
    output logic       held_gap,
    output logic       trip
);

    logic       rst_fb_n;
    logic [2:0] beat_sync;
    logic [2:0] beat_last;
    logic       boundary_sync;
    logic       armed_sync;
    logic       fast_sync;
    logic       ack_sync;
    logic [1:0] quiet;
    logic       stale;
    logic [7:0] count;
    logic       gap;
    logic       dn_late;

    hq_reset_sync reset_sync (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // crossings from the reference domain
    hq_sync #(.WIDTH(3)) beat_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(beat), .q(beat_sync));
    hq_sync boundary_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(boundary), .q(boundary_sync));
    hq_sync armed_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(armed), .q(armed_sync));
    hq_sync fast_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(fast_armed), .q(fast_sync));
    hq_sync ack_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(trip_ack), .q(ack_sync));

    // count fb edges since the reference beat last moved
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            beat_last <= '0;
            quiet <= '0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last)
                quiet <= '0;
            else if (quiet != 2'd3)
                quiet <= quiet + 2'd1;
        end
    end

    assign stale = quiet == 2'd3;

    // count windows between boundary toggles
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            echo <= 1'b0;
            count <= '0;
            gap <= 1'b0;
            held_count <= '0;
            held_gap <= 1'b0;
        end else if (boundary_sync != echo) begin
            echo <= boundary_sync;
            held_count <= count;
            held_gap <= gap | stale;
            count <= 8'd1;
            gap <= 1'b0;
        end else begin
            if (count != 8'hff)
                count <= count + 8'd1;
            gap <= gap | stale;
        end
    end

    // dn is taken on the falling edge of fb and used half a period later, which settles the sample
    always_ff @(negedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n)
            dn_late <= 1'b0;
        else
            dn_late <= dn;
    end

    // trip until the reference domain acknowledges
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n)
            trip <= 1'b0;
        else if (ack_sync)
            trip <= 1'b0;
        else if ((armed_sync && stale) || (fast_sync && dn_late))
            trip <= 1'b1;
    end

endmodule
