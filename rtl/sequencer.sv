`timescale 1ns / 1ps

module sequencer #(
    parameter int REPLICA_OFFSET  = 12,
    parameter int REPLICA_SHIFT   = 3,
    parameter int PEAK_COUNT_MIN  = 4,
    parameter int PEAK_COUNT_MAX  = 11,
    parameter int SETTLE_CYCLES   = 140,
    parameter int GAP_CYCLES      = 16,
    parameter int QUIET_DELAY     = 50,
    parameter int STUCK_CYCLES    = 250
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hit,
    input  logic range,
    input  logic replica_done,
    output logic ta_v,
    output logic ta_i,
    output logic ra,
    output logic tb_v,
    output logic tb_i,
    output logic rb,
    output logic park,
    output logic quiet,
    output logic fast,
    output logic valid,
    output logic selected,
    output logic replica_run
);

    typedef enum logic [2:0] {
        SETTLE,
        GAP,
        SWAP,
        IDLE,
        COUNT,
        WAIT_LOW,
        RESTART
    } state_t;

    // swap steps, one clock apart, so every break leads its make
    localparam logic [7:0] STEP_TRACK_V = 8'd0;
    localparam logic [7:0] STEP_TRACK_I = 8'd1;
    localparam logic [7:0] STEP_UNREAD  = 8'd2;
    localparam logic [7:0] STEP_PARK    = 8'd3;
    localparam logic [7:0] STEP_UNPARK  = 8'd4;
    localparam logic [7:0] STEP_READ    = 8'd5;
    localparam logic [7:0] STEP_VALID   = 8'd7;

    state_t     state;
    logic [7:0] timer;
    logic       hit_meta, hit_sync, hit_last, hit_before;
    logic       target;
    logic       baseline;
    logic       baselines_left;
    logic       disturbed;
    logic       range_meta, range_sync, range_last;
    logic [2:0] range_fill;
    logic       replica_meta, replica_sync;
    logic [2:0] replica_wait;
    logic [7:0] replica_clocks;
    logic       replica_measured;

    wire hit_rise = hit_sync & ~hit_last;

    // the comparison waits until range_last holds a sampled pin, so leaving reset is no change
    wire range_change = range_fill[2] & (range_sync ^ range_last);

    // hold count from the replica's time. Over the corners the shaper peak, taken from the hit,
    // moves by one clock for every eight clocks of the replica.
    wire [7:0] replica_excess = (replica_clocks > 8'(REPLICA_OFFSET)) ? replica_clocks - 8'(REPLICA_OFFSET) : 8'd0;
    wire [7:0] replica_steps  = replica_excess >> REPLICA_SHIFT;
    wire [7:0] peak_count = (replica_steps < 8'(PEAK_COUNT_MIN)) ? 8'(PEAK_COUNT_MIN) :
                            (replica_steps > 8'(PEAK_COUNT_MAX)) ? 8'(PEAK_COUNT_MAX) : replica_steps;

    // a capacitor that starts tracking kicks the shaper output for about 10 ns, so settling and
    // baselines only restart on a hit seen on three clocks in a row
    wire hit_steady = hit_sync & hit_last & hit_before;

    // hit synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta   <= 1'b0;
            hit_sync   <= 1'b0;
            hit_last   <= 1'b0;
            hit_before <= 1'b0;
        end else begin
            hit_meta   <= hit;
            hit_sync   <= hit_meta;
            hit_last   <= hit_sync;
            hit_before <= hit_last;
        end
    end

    // range synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_last <= 1'b0;
            range_fill <= 3'b000;
        end else begin
            range_meta <= range;
            range_sync <= range_meta;
            range_last <= range_sync;
            range_fill <= {range_fill[1:0], 1'b1};
        end
    end

    // replica timing, measured again after every reset and range change. run stays low for eight
    // clocks first, so the replica's capacitor is charged and done has left the synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            replica_meta     <= 1'b0;
            replica_sync     <= 1'b0;
            replica_wait     <= 3'd0;
            replica_clocks   <= 8'd0;
            replica_measured <= 1'b0;
            replica_run      <= 1'b0;
        end else begin
            replica_meta <= replica_done;
            replica_sync <= replica_meta;
            if (range_change) begin
                replica_wait     <= 3'd0;
                replica_clocks   <= 8'd0;
                replica_measured <= 1'b0;
                replica_run      <= 1'b0;
            end else if (!replica_measured) begin
                if (!replica_run) begin
                    if (replica_wait == 3'd7) replica_run <= 1'b1;
                    else replica_wait <= replica_wait + 3'd1;
                end else if (replica_sync) begin
                    replica_run      <= 1'b0;
                    replica_measured <= 1'b1;
                end else if (replica_clocks != 8'hff) begin
                    replica_clocks <= replica_clocks + 8'd1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= SETTLE;
            timer          <= 8'd0;
            target         <= 1'b0;
            baseline       <= 1'b0;
            baselines_left <= 1'b0;
            disturbed      <= 1'b0;
            ta_v           <= 1'b1;
            ta_i           <= 1'b1;
            ra             <= 1'b0;
            tb_v           <= 1'b0;
            tb_i           <= 1'b0;
            rb             <= 1'b0;
            park           <= 1'b1;
            quiet          <= 1'b0;
            fast           <= 1'b1;
            valid          <= 1'b0;
            selected       <= 1'b0;
        end else if (range_change) begin
            // back to the reset state from anywhere: every switch that must end open breaks
            // here, and park and the A tracking switches make on the next clock. In the read gap
            // of a swap park makes at once, so the buffer is never open for two clocks.
            state          <= RESTART;
            timer          <= 8'd0;
            baselines_left <= 1'b0;
            disturbed      <= 1'b0;
            ra             <= 1'b0;
            rb             <= 1'b0;
            tb_v           <= 1'b0;
            tb_i           <= 1'b0;
            quiet          <= 1'b0;
            fast           <= 1'b1;
            if (!ra && !rb) park <= 1'b1;
        end else begin
            case (state)

                RESTART: begin
                    park  <= 1'b1;
                    ta_v  <= 1'b1;
                    ta_i  <= 1'b1;
                    timer <= 8'd0;
                    state <= SETTLE;
                end

                // servo in fast mode until the input has been quiet long enough
                SETTLE: begin
                    fast  <= 1'b1;
                    quiet <= 1'b0;
                    if (hit_steady) begin
                        timer <= 8'd0;
                    end else if (timer == 8'(SETTLE_CYCLES - 1)) begin
                        timer          <= 8'd0;
                        fast           <= 1'b0;
                        baselines_left <= 1'b1;
                        state          <= GAP;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // empty holds, one on each capacitor
                GAP: begin
                    if (hit_steady) begin
                        timer <= 8'd0;
                        state <= SETTLE;
                    end else if (timer == 8'(GAP_CYCLES - 1)) begin
                        timer     <= 8'd0;
                        target    <= ~ta_i;
                        baseline  <= 1'b1;
                        disturbed <= 1'b0;
                        state     <= SWAP;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                IDLE: begin
                    if (hit_rise) begin
                        timer <= 8'd0;
                        quiet <= 1'b0;
                        state <= COUNT;
                    end else if (timer == 8'(QUIET_DELAY - 1)) begin
                        quiet <= 1'b1;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // hits are ignored from here until the swap is over
                COUNT: begin
                    if (timer == peak_count - 8'd1) begin
                        timer    <= 8'd0;
                        target   <= ~ta_i;
                        baseline <= 1'b0;
                        state    <= SWAP;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                SWAP: begin
                    if (hit_steady) disturbed <= 1'b1;
                    timer <= timer + 8'd1;
                    case (timer)
                        STEP_TRACK_V: if (target) tb_v <= 1'b0; else ta_v <= 1'b0;
                        STEP_TRACK_I: if (target) tb_i <= 1'b0; else ta_i <= 1'b0;
                        STEP_UNREAD:  if (target) ra <= 1'b0; else rb <= 1'b0;
                        STEP_PARK: begin
                            park <= 1'b1;
                            if (target) begin
                                ta_v <= 1'b1;
                                ta_i <= 1'b1;
                            end else begin
                                tb_v <= 1'b1;
                                tb_i <= 1'b1;
                            end
                        end
                        STEP_UNPARK:  park <= 1'b0;
                        STEP_READ:    if (target) rb <= 1'b1; else ra <= 1'b1;
                        STEP_VALID: begin
                            valid    <= ~valid;
                            selected <= target;
                            timer    <= 8'd0;
                            if (!baseline) begin
                                state <= WAIT_LOW;
                            end else if (disturbed || hit_steady) begin
                                state <= SETTLE;
                            end else if (baselines_left) begin
                                baselines_left <= 1'b0;
                                state          <= GAP;
                            end else begin
                                timer <= 8'(QUIET_DELAY - 1);
                                state <= IDLE;
                            end
                        end
                        default: ;
                    endcase
                end

                // a hit stuck high lets the servo run again after a while
                WAIT_LOW: begin
                    if (!hit_sync) begin
                        timer <= 8'd0;
                        state <= IDLE;
                    end else if (timer == 8'(STUCK_CYCLES - 1)) begin
                        quiet <= 1'b1;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                default: state <= SETTLE;
            endcase
        end
    end

endmodule
