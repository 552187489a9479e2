`timescale 1ns/1ps
// Controller check against a stand-in line

module line_tb;

    // Stand-in line: eight bands, each 1.45:1 between its presets
    localparam real FASTEST_NS = 0.98;
    localparam real BAND_STEP = 1.22;
    localparam real BAND_SPAN = 1.45;
    localparam real SETUP_NS = 0.09;
    localparam real WINDOW_NS = 0.05;
    // Presets as shares of the span from the slow end, the search level 1/6 of the way up
    localparam real FAST_LEVEL = 0.95;
    localparam real SLOW_LEVEL = 0.05;
    localparam real SEARCH_LEVEL = 0.20;
    localparam real FILTER_TAU_NS = 524.0;

    real fref_mhz = 500.0;
    real period_ns;
    real gain = 0.02;
    real preset_tau_ns = 30.0;
    real delay_scale = 1.0;
    real level = 0.5;
    real delay_ns;
    real duty_offset [4];
    real duty_filtered [4];
    string scenario = "lock";
    int fixed_band = 3;
    int failures = 0;
    int enable_rises = 0;
    int lock_rises = 0;
    int settle_cycles = 0;
    int last_settle = 0;
    logic force_short = 1'b0;
    logic last_hi = 1'b1;
    logic last_lo = 1'b0;

    logic ref_clk = 1'b0;
    logic clk_logic = 1'b0;
    logic rst_n = 1'b0;
    logic [8:1] q = '0;
    logic q8_early = 1'b0;
    logic q8_late = 1'b0;
    logic vc_lo = 1'b0;
    logic vc_hi = 1'b0;
    logic [3:0] dcc_hi = '0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic reg_we = 1'b0;

    wire [2:0] band;
    wire pfd_en, pre_hi, pre_lo;
    wire [5:0] code0, code1, code2, code3;
    wire [4:0] trim0, trim1, trim2, trim3;
    wire lock, lol, range_low, range_high, lock_fail;
    wire [7:0] reg_rdata;

    coupe_ctrl dut (
        .clk_logic(clk_logic), .rst_n(rst_n), .q(q), .q8_early(q8_early), .q8_late(q8_late),
        .vc_lo(vc_lo), .vc_hi(vc_hi), .dcc_hi(dcc_hi),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .band(band), .pfd_en(pfd_en), .pre_hi(pre_hi), .pre_lo(pre_lo),
        .code0(code0), .code1(code1), .code2(code2), .code3(code3),
        .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3),
        .lock(lock), .lol(lol), .range_low(range_low), .range_high(range_high),
        .lock_fail(lock_fail), .reg_rdata(reg_rdata)
    );

    function automatic real fast_ns(input int b);
        fast_ns = FASTEST_NS * (BAND_STEP ** b);
    endfunction

    function automatic real fraction(input real value);
        fraction = value - $floor(value);
    endfunction

    function automatic real lane_duty(input int lane, input logic [4:0] trim);
        lane_duty = 50.0 + duty_offset[lane] + 0.5 * (real'(trim) - 16.0);
    endfunction

    // Advance the line one reference period
    task automatic line_edge();
        real fast, span, target;
        fast = fast_ns(band) * delay_scale;
        span = fast * (BAND_SPAN - 1.0);
        delay_ns = fast + span * (1.0 - level);

        if (pfd_en && (pre_hi || pre_lo)) begin
            $display("FAIL pfd_en high with a preset selected at %0t", $time);
            failures++;
        end
        if (pre_hi != last_hi && pre_lo != last_lo && pre_hi != pre_lo) begin
            $display("FAIL pre_hi and pre_lo swapped in one step at %0t", $time);
            failures++;
        end
        last_hi = pre_hi;
        last_lo = pre_lo;
        if (pre_hi || pre_lo) begin
            target = (pre_hi && pre_lo) ? SEARCH_LEVEL : (pre_hi ? FAST_LEVEL : SLOW_LEVEL);
            level = level + (target - level) * (1.0 - $exp(-period_ns / preset_tau_ns));
        end else if (pfd_en) begin
            level = level + gain * (delay_ns - period_ns) / span;
        end
        if (level < 0.0) level = 0.0;
        if (level > 1.0) level = 1.0;

        for (int k = 1; k <= 8; k++) begin
            q[k] = fraction((k * delay_ns / 8.0 + SETUP_NS) / period_ns) > 0.5;
        end

        // Sample tap 8 WINDOW_NS either side of the ck0 edge
        q8_early = fraction((delay_ns + WINDOW_NS) / period_ns) > 0.5;
        q8_late = fraction((delay_ns - WINDOW_NS) / period_ns) > 0.5;
        if (scenario == "false_lock" && pfd_en) begin
            q = 8'b0001_0100;
        end
        if (scenario == "stuck_pattern" && pfd_en) begin
            q = 8'b0001_0000;
        end
        if (force_short) begin
            q = 8'b0000_0000;
        end
        vc_lo = level < 0.02;
        vc_hi = level > 0.98;
    endtask

    // Reference and clk_logic at one eighth of it
    initial begin
        void'($value$plusargs("fref_mhz=%f", fref_mhz));
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("scale=%f", delay_scale));
        void'($value$plusargs("preset_tau_ns=%f", preset_tau_ns));
        void'($value$plusargs("fixed_band=%d", fixed_band));
        period_ns = 1000.0 / fref_mhz;
        forever begin
            for (int k = 0; k < 8; k++) begin
                ref_clk = 1'b1;
                #(0.15 * period_ns) line_edge();
                #(0.40 * period_ns);
                if (k == 0) clk_logic = 1'b1;
                if (k == 4) clk_logic = 1'b0;
                #(0.05 * period_ns) ref_clk = 1'b0;
                #(0.40 * period_ns);
            end
        end
    end

    // Count loop closures and locks
    always @(posedge pfd_en) enable_rises++;
    always @(posedge lock) lock_rises++;

    // Measure the last loop settle, which the fine window can cut short
    always @(posedge clk_logic) begin
        if (dut.state_code == 4'd7) begin
            settle_cycles++;
        end else if (settle_cycles != 0) begin
            last_settle = settle_cycles;
            settle_cycles = 0;
        end
    end

    // Lane duty filters, one step a clk_logic period
    always @(negedge clk_logic) begin
        logic [4:0] trims [4];
        trims = '{trim0, trim1, trim2, trim3};
        for (int lane = 0; lane < 4; lane++) begin
            duty_filtered[lane] += (lane_duty(lane, trims[lane]) - duty_filtered[lane])
                * (1.0 - $exp(-8.0 * period_ns / FILTER_TAU_NS));
            dcc_hi[lane] = duty_filtered[lane] > 50.0;
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_logic);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_logic);
        reg_we = 1'b0;
    endtask

    task automatic expect_bit(input string name, input logic value, input logic wanted);
        if (value !== wanted) begin
            $display("FAIL %s is %b, expected %b", name, value, wanted);
            failures++;
        end
    endtask

    task automatic wait_lock(input int limit_cycles, output int cycles);
        cycles = 0;
        while (!lock && !lock_fail && !range_low && !range_high && cycles < limit_cycles) begin
            @(posedge clk_logic);
            cycles++;
        end
    endtask

    initial begin
        real release_ns;
        int cycles;
        int start_band;

        duty_offset = '{-1.8, -0.6, 0.7, 1.9};
        duty_filtered = '{50.0, 50.0, 50.0, 50.0};
        #1;
        repeat (4) @(negedge clk_logic);
        rst_n = 1'b1;
        release_ns = $realtime;
        $display("line_tb: %s at %0.1f MHz, loop gain %0.3f", scenario, fref_mhz, gain);

        // Fix the band and restart once the reset synchroniser has let go, as bring-up firmware does
        if (scenario.substr(0, 4) == "fixed") begin
            repeat (2) @(posedge clk_logic);
            write_register(4'h3, {4'b0000, 1'b1, 3'(fixed_band)});
            write_register(4'h0, 8'h07);
        end

        wait_lock(2000, cycles);
        $display("line_tb: after %0d cycles (%0.3f us): lock %b band %0d range_low %b range_high %b lock_fail %b level %0.3f",
            cycles, ($realtime - release_ns) / 1000.0, lock, band, range_low, range_high,
            lock_fail, level);
        $display("line_tb: pfd_en rose %0d times, lock rose %0d times", enable_rises, lock_rises);
        $display("line_tb: last settle took %0d cycles", last_settle);

        if (scenario == "lock") begin
            expect_bit("lock", lock, 1'b1);
            if ($realtime - release_ns > 4000.0) begin
                $display("FAIL lock took %0.3f us", ($realtime - release_ns) / 1000.0);
                failures++;
            end
            repeat (200) @(posedge clk_logic);
            expect_bit("lock held", lock, 1'b1);
            expect_bit("lol", lol, 1'b0);
        end else if (scenario == "range_low") begin
            expect_bit("range_low", range_low, 1'b1);
            expect_bit("pfd_en", pfd_en, 1'b0);
            expect_bit("lock ever", lock_rises != 0, 1'b0);
        end else if (scenario == "range_high" || scenario == "stuck_pattern") begin
            expect_bit("range_high", range_high, 1'b1);
            expect_bit("pfd_en", pfd_en, 1'b0);
            expect_bit("lock ever", lock_rises != 0, 1'b0);
        end else if (scenario == "drift_slow" || scenario == "drift_fast") begin
            // Ramp the line delay until vctrl reaches a window edge
            expect_bit("lock", lock, 1'b1);
            start_band = band;
            for (int step = 0; step < 400 && !lol; step++) begin
                repeat (4) @(posedge clk_logic);
                delay_scale *= (scenario == "drift_slow") ? 0.999 : 1.001;
            end
            expect_bit("lol", lol, 1'b1);
            wait_lock(2000, cycles);
            $display("line_tb: band %0d to %0d, relocked after %0d cycles, level %0.3f",
                start_band, band, cycles, level);
            expect_bit("relock", lock, 1'b1);
            if (band != start_band + ((scenario == "drift_slow") ? 1 : -1)) begin
                $display("FAIL band moved from %0d to %0d", start_band, band);
                failures++;
            end
        end else if (scenario == "trim") begin
            expect_bit("lock", lock, 1'b1);
            write_register(4'h0, 8'h0D);
            @(posedge clk_logic);
            while (reg_rdata[4] || !reg_rdata[5]) @(posedge clk_logic);
            foreach (duty_offset[lane]) begin
                logic [4:0] trims [4];
                real duty;
                trims = '{trim0, trim1, trim2, trim3};
                duty = lane_duty(lane, trims[lane]);
                $display("line_tb: lane %0d trim %0d duty %0.2f%%", lane, trims[lane], duty);
                if (duty < 49.5 || duty > 50.5) begin
                    $display("FAIL lane %0d duty %0.2f%%", lane, duty);
                    failures++;
                end
            end
        end else if (scenario == "false_lock") begin
            expect_bit("lock_fail", lock_fail, 1'b1);
            expect_bit("pfd_en", pfd_en, 1'b0);
            if (reg_rdata !== 8'h05) begin
                $display("FAIL control reads %b", reg_rdata);
                failures++;
            end
            reg_addr = 4'h2;
            #1;
            if (reg_rdata[5:4] !== 2'd3) begin
                $display("FAIL fail count reads %0d", reg_rdata[5:4]);
                failures++;
            end
        end else if (scenario == "pattern_loss") begin
            // Hold a wrong pattern for five samples, then let the line recover
            expect_bit("lock", lock, 1'b1);
            force_short = 1'b1;
            repeat (5) @(posedge clk_logic);
            force_short = 1'b0;
            repeat (3) @(posedge clk_logic);
            expect_bit("lol", lol, 1'b1);
            expect_bit("lock", lock, 1'b0);
            wait_lock(2000, cycles);
            expect_bit("relock", lock, 1'b1);
            write_register(4'h1, 8'h02);
            @(posedge clk_logic);
            #1;
            expect_bit("lol cleared", lol, 1'b0);
        end else if (scenario == "fixed") begin
            expect_bit("lock", lock, 1'b1);
            expect_bit("fixed band", band == 3'(fixed_band), 1'b1);
            reg_addr = 4'h3;
            #1;
            if (reg_rdata !== {4'b0000, 1'b1, 3'(fixed_band)}) begin
                $display("FAIL BAND reads %b", reg_rdata);
                failures++;
            end
            repeat (200) @(posedge clk_logic);
            expect_bit("lock held", lock, 1'b1);
        end else if (scenario == "fixed_drift") begin
            // Drift to the slow end, then return, and relock in the same band
            expect_bit("lock", lock, 1'b1);
            start_band = band;
            for (int step = 0; step < 400 && !lol; step++) begin
                repeat (4) @(posedge clk_logic);
                delay_scale *= 0.999;
            end
            expect_bit("lol", lol, 1'b1);
            delay_scale = 1.0;
            wait_lock(2000, cycles);
            $display("line_tb: band %0d to %0d, relocked after %0d cycles, level %0.3f",
                start_band, band, cycles, level);
            expect_bit("relock", lock, 1'b1);
            expect_bit("same band", band == 3'(start_band), 1'b1);
            $display("line_tb: pfd_en rose %0d times, lock rose %0d times", enable_rises, lock_rises);
        end else if (scenario == "fixed_fail") begin
            // A fixed band that cannot hold the reference counts its attempts to lock_fail
            expect_bit("lock_fail", lock_fail, 1'b1);
            expect_bit("pfd_en", pfd_en, 1'b0);
            expect_bit("fixed band", band == 3'(fixed_band), 1'b1);
            expect_bit("lock ever", lock_rises != 0, 1'b0);
            reg_addr = 4'h2;
            #1;
            if (reg_rdata[5:4] !== 2'd3) begin
                $display("FAIL fail count reads %0d", reg_rdata[5:4]);
                failures++;
            end
        end else begin
            $display("FAIL no scenario %s", scenario);
            failures++;
        end

        $display("line_tb: failures = %0d", failures);
        $finish;
    end

endmodule
