`timescale 1ns / 1fs

module logic_tb;

    localparam real REF_PERIOD = 4.0;
    localparam real REF_HZ = 250.0e6;
    localparam real LOCK_LIMIT_NS = 10000.0;
    localparam real OE_AFTER_LOCK_NS = 2000.0;
    localparam real BIAS_SETTLE_NS = 52.0;
    localparam int CORNERS = 3;

    // loop-gain point at which calibration leaves GAIN at 256
    localparam real NOMINAL_FINE_HZ = 1.90e6;
    localparam real NOMINAL_LSB_PS = 7.56;
    localparam real NOMINAL_RATIO = 12.0;
    // the first TDC step at the slow corner is 1.3 LSB wide, which the kicks of the gain calibration read
    // as a gain 1.3 times lower than the mean LSB gives, so GAIN is held to a factor and not to a percentage
    localparam real GAIN_FACTOR = 1.6;

    localparam logic [3:0] CTRL = 4'h0, RATIO = 4'h1, BAND = 4'h2, WORD = 4'h3, GAIN = 4'h4;
    localparam logic [3:0] STATUS = 4'h8, BAND_NOW = 4'h9, WORD_NOW = 4'hA, COUNT_STEP = 4'hB;
    localparam logic [3:0] GAIN_NOW = 4'hC, BAND_STEP = 4'hD, COARSE_STEP = 4'hE;
    localparam int LOCKED = 0, LOST = 1, CAL_FAIL = 2, NO_BAND = 3, RATIO_REFUSED = 4, BUSY = 5;

    // corner tables
    string corner_name [0:CORNERS-1];
    real dco_table [0:CORNERS-1][0:31][0:63];
    real late_table [0:CORNERS-1][1:16];
    real early_table [0:CORNERS-1][1:16];
    real valid_late [0:CORNERS-1];
    real valid_early [0:CORNERS-1];
    real divider_ghz [0:CORNERS-1][0:7];
    real divider_ps [0:CORNERS-1][0:7];
    int divider_points [0:CORNERS-1];

    // dut and loop
    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic reg_we = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [2:0] c;
    logic [6:0] m;
    logic [62:0] f;
    logic [2:0] p;
    logic ben, en, oe, qen, locked;
    logic [15:0] t;
    logic lead, q0, q1, fb, ck, clk_out, gate_open;

    paltick_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .t(t),
        .lead(lead),
        .q0(q0),
        .q1(q1),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .c(c),
        .m(m),
        .f(f),
        .p(p),
        .ben(ben),
        .en(en),
        .oe(oe),
        .qen(qen),
        .locked(locked)
    );

    loop_model loop (
        .ref_clk(ref_clk),
        .ben(ben),
        .en(en),
        .oe(oe),
        .qen(qen),
        .p(p),
        .c(c),
        .m(m),
        .f(f),
        .t(t),
        .lead(lead),
        .q0(q0),
        .q1(q1),
        .fb(fb),
        .ck(ck),
        .clk_out(clk_out),
        .gate_open(gate_open)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    int cycle = 0;
    int release_cycle = 0;
    always @(posedge ref_clk) cycle++;

    // bookkeeping
    string filter = "";
    string case_name = "";
    int case_checks = 0;
    int case_failures = 0;
    int total_checks = 0;
    int total_failures = 0;
    int cases_run = 0;
    int corner = 0;
    real target_hz = 3.0e9;

    task automatic check(input bit ok, input string what);
        case_checks++;
        if (!ok) begin
            case_failures++;
            $display("FAIL %s: %s (at %0.1f ns, reference cycle %0d from the reset release)", case_name, what,
                     $realtime, cycle - release_cycle);
        end
    endtask

    function automatic bit selected(input string name);
        return filter == "" || filter == name;
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        check_invariants();
        total_checks += case_checks;
        total_failures += case_failures;
        cases_run++;
        $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    endtask

    // monitors, cleared at the start of every case
    logic monitoring = 1'b0;
    logic released = 1'b0;
    int x_events, oe_unlocked_rises, oe_after_loss, p_open_moves;
    int clk_out_edges, qen_changes, band_changes, locked_rises, locked_falls, oe_rises, oe_falls;
    int saturated, largest_code, p_changes;
    int count_band = -1;
    int tracked_cycles = 0;
    int oe_loss_run;
    real first_x, ben_rise, ben_fall, en_rise, en_fall, oe_rise, oe_fall, locked_rise, locked_fall, p_change;

    task automatic clear_monitors();
        x_events = 0;
        count_band = -1;
        tracked_cycles = 0;
        oe_unlocked_rises = 0;
        oe_after_loss = 0;
        p_open_moves = 0;
        clk_out_edges = 0;
        qen_changes = 0;
        band_changes = 0;
        locked_rises = 0;
        locked_falls = 0;
        oe_rises = 0;
        oe_falls = 0;
        saturated = 0;
        largest_code = 0;
        p_changes = 0;
        oe_loss_run = 0;
        first_x = -1.0;
        ben_rise = -1.0;
        ben_fall = -1.0;
        en_rise = -1.0;
        en_fall = -1.0;
        oe_rise = -1.0;
        oe_fall = -1.0;
        locked_rise = -1.0;
        locked_fall = -1.0;
        p_change = -1.0;
        loop.bias.clear();
        loop.dco.clear();
    endtask

    always @(posedge ref_clk) begin
        if (monitoring && released) begin
            if (^{c, m, f, p, ben, en, oe, qen, locked, reg_rdata} === 1'bx) begin
                x_events++;
                if (first_x < 0) first_x = $realtime;
            end
            if (oe === 1'b1 && locked !== 1'b1) begin
                oe_loss_run++;
                if (oe_loss_run == 3) oe_after_loss++;
            end else begin
                oe_loss_run = 0;
            end
        end
    end

    always @(negedge ref_clk) begin
        if (monitoring && en === 1'b1) begin
            if (t === 16'hffff) saturated++;
            if ($countones(t) > largest_code) largest_code = $countones(t);
        end
    end

    // the mean fine code over the 8 cycles before the first band change and the table frequency over the
    // 2 cycles after it are kept, because the loop cannot answer within those 2 cycles
    real line_fine [0:7];
    int line_band = -1;
    int line_samples = 0;
    int after_samples = 0;
    real before_word = 0.0;
    real after_hz = 0.0;
    logic band_jumped = 1'b0;
    logic watch_jump = 1'b0;

    always @(posedge ref_clk) begin
        #0.5;
        if (!watch_jump) begin
            line_samples = 0;
            after_samples = 0;
            band_jumped = 1'b0;
            line_band = loop.dco.band;
        end else if (!band_jumped) begin
            if (loop.dco.band != line_band && line_samples >= 8) begin
                band_jumped = 1'b1;
                before_word = 0.0;
                for (int k = 0; k < 8; k++) before_word += line_fine[k] / 8;
                after_hz = loop.dco.frequency[loop.dco.band][loop.dco.fine] / 2;
                after_samples = 1;
            end else begin
                line_fine[line_samples % 8] = loop.dco.fine;
                line_samples++;
                line_band = loop.dco.band;
            end
        end else if (after_samples == 1) begin
            after_hz += loop.dco.frequency[loop.dco.band][loop.dco.fine] / 2;
            after_samples = 2;
        end
    end

    // band of the last count at fine code 48, for COUNT_STEP after a failure has reset the band lines
    always @(posedge ref_clk) if (monitoring && qen === 1'b1 && loop.dco.fine == 48) count_band = loop.dco.band;

    // search and count-step calibration set only fine codes 16, 32 and 48, so any other code means tracking
    always @(posedge ref_clk) begin
        #0.5;
        if (monitoring && en === 1'b1 && loop.dco.fine != 16 && loop.dco.fine != 32 && loop.dco.fine != 48)
            tracked_cycles++;
    end

    always @(posedge clk_out) if (monitoring) clk_out_edges++;
    always @(qen) if (monitoring) qen_changes++;
    always @(c or m) if (monitoring) band_changes++;
    always @(posedge ben) ben_rise = $realtime;
    always @(negedge ben) ben_fall = $realtime;
    always @(posedge en) en_rise = $realtime;
    always @(negedge en) en_fall = $realtime;
    always @(negedge locked) begin
        locked_fall = $realtime;
        if (monitoring) locked_falls++;
    end
    always @(posedge locked) begin
        locked_rise = $realtime;
        if (monitoring) locked_rises++;
    end
    always @(negedge oe) begin
        oe_fall = $realtime;
        if (monitoring) oe_falls++;
    end
    // oe may rise at the same edge as locked, so locked is read just after the edge
    always @(posedge oe) begin
        oe_rise = $realtime;
        if (monitoring) oe_rises++;
        #0.01;
        if (monitoring && locked !== 1'b1) oe_unlocked_rises++;
    end

    // the divider program may move only while the output gate is shut, except under reset
    always @(p) begin
        p_change = $realtime;
        if (monitoring) begin
            p_changes++;
            if (rst_n === 1'b1 && (oe === 1'b1 || gate_open === 1'b1)) p_open_moves++;
        end
    end

    task automatic check_invariants();
        check(loop.bias.early_enables == 0 && loop.bias.early_disables == 0,
              $sformatf("bias order: en rose %0d times before vbn settled (%0.0f ns), ben fell %0d times under en, first at %0.1f ns",
                        loop.bias.early_enables, BIAS_SETTLE_NS, loop.bias.early_disables, loop.bias.first_violation));
        check(loop.dco.unknown_lines == 0,
              $sformatf("unknown network lines while the DCO ran, %0d times, first at %0.1f ns",
                        loop.dco.unknown_lines, loop.dco.first_unknown));
        check(x_events == 0, $sformatf("unknown outputs at %0d reference edges, first at %0.1f ns", x_events, first_x));
        check(oe_unlocked_rises == 0, $sformatf("oe rose %0d times while locked was low", oe_unlocked_rises));
        check(oe_after_loss == 0, $sformatf("oe stayed high over 2 cycles after locked fell, %0d times", oe_after_loss));
        check(p_open_moves == 0, $sformatf("p moved %0d times while oe was high or the gate was open", p_open_moves));
    endtask

    // registers
    task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(posedge ref_clk);
        #0.1;
        data = reg_rdata;
    endtask

    // tables
    task automatic read_tables(input string path);
        int fd, n, k, b, count;
        string word, name;
        real value, second;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("FAIL tables: cannot open %s", path);
            $finish;
        end
        n = $fscanf(fd, "%s %d", word, count);
        if (n != 2 || word != "corners" || count != CORNERS) begin
            $display("FAIL tables: %s does not start with the corner count", path);
            $finish;
        end
        for (int index = 0; index < CORNERS; index++) begin
            n = $fscanf(fd, "%s %s", word, name);
            corner_name[index] = name;
            if (n != 2 || word != "corner") begin
                $display("FAIL tables: corner %0d has no name line", index);
                $finish;
            end
            n = $fscanf(fd, "%s", word);
            for (b = 0; b < 32; b++)
                for (k = 0; k < 64; k++) begin
                    n = n + $fscanf(fd, "%f", value);
                    dco_table[index][b][k] = value;
                end
            n = n + $fscanf(fd, "%s", word);
            for (k = 1; k <= 16; k++) begin
                n = n + $fscanf(fd, "%f", value);
                late_table[index][k] = value;
            end
            n = n + $fscanf(fd, "%s", word);
            for (k = 1; k <= 16; k++) begin
                n = n + $fscanf(fd, "%f", value);
                early_table[index][k] = value;
            end
            n = n + $fscanf(fd, "%s %f %f", word, value, second);
            valid_late[index] = value;
            valid_early[index] = second;
            n = n + $fscanf(fd, "%s %d", word, count);
            divider_points[index] = count;
            for (k = 0; k < count && k < 8; k++) begin
                n = n + $fscanf(fd, "%f %f", value, second);
                divider_ghz[index][k] = value;
                divider_ps[index][k] = second;
            end
            if (n != 1 + 2048 + 1 + 16 + 1 + 16 + 3 + 2 + 2 * divider_points[index] || divider_points[index] < 1
                    || divider_points[index] > 8 || word != "divider") begin
                $display("FAIL tables: corner %s is garbled", corner_name[index]);
                $finish;
            end
        end
        $fclose(fd);
    endtask

    function automatic int corner_index(input string name);
        string label;
        for (int index = 0; index < CORNERS; index++) begin
            label = corner_name[index];
            if (label.substr(0, 1) == name) return index;
        end
        $display("FAIL tables: no corner %s", name);
        $finish;
        return 0;
    endfunction

    // a case table is the corner's table scaled, with the fine slope scaled about code 32 and an
    // offset added to every band from boundary upwards
    task automatic load_tables(input int index, input real scale, input real fine_scale,
                               input int boundary, input real boundary_hz);
        real value;
        string label;
        corner = index;
        label = corner_name[index];

        // vreg time constant after an 8-code step, from the dco bench at each corner
        if (label.substr(0, 1) == "ss") loop.dco.tau_ns = 0.66;
        else if (label.substr(0, 1) == "ff") loop.dco.tau_ns = 0.27;
        else loop.dco.tau_ns = 0.40;
        for (int b = 0; b < 32; b++)
            for (int k = 0; k < 64; k++) begin
                value = dco_table[index][b][32] + fine_scale * (dco_table[index][b][k] - dco_table[index][b][32]);
                if (b >= boundary) value = value + boundary_hz;
                value = scale * value;
                loop.dco.frequency[b][k] = value < 1.0e8 ? 1.0e8 : value;
            end
        for (int k = 1; k <= 16; k++) begin
            loop.detector.late_ps[k] = late_table[index][k];
            loop.detector.early_ps[k] = early_table[index][k];
        end
        loop.detector.valid_late_ns = valid_late[index] / 1000.0;
        loop.detector.valid_early_ns = valid_early[index] / 1000.0;
        loop.divider.delay_points = divider_points[index];
        for (int k = 0; k < divider_points[index]; k++) begin
            loop.divider.delay_ghz[k] = divider_ghz[index][k];
            loop.divider.delay_ns[k] = divider_ps[index][k] / 1000.0;
        end
    endtask

    // a jump of every band, as a sudden step of the oscillator would give
    task automatic shift_table(input real hz);
        for (int b = 0; b < 32; b++)
            for (int k = 0; k < 64; k++)
                loop.dco.frequency[b][k] = loop.dco.frequency[b][k] + hz;
    endtask

    function automatic real table_at(input int b, input real word);
        int low;
        if (word <= 0.0) return loop.dco.frequency[b][0];
        if (word >= 63.0) return loop.dco.frequency[b][63];
        low = $rtoi(word);
        return loop.dco.frequency[b][low] + (word - low) * (loop.dco.frequency[b][low + 1] - loop.dco.frequency[b][low]);
    endfunction

    // fine word of band b that gives the frequency, -1 outside the fine range
    function automatic real word_for(input int b, input real hz);
        for (int k = 0; k < 63; k++)
            if (hz >= loop.dco.frequency[b][k] && hz <= loop.dco.frequency[b][k + 1])
                return k + (hz - loop.dco.frequency[b][k]) / (loop.dco.frequency[b][k + 1] - loop.dco.frequency[b][k]);
        return -1.0;
    endfunction

    function automatic real fine_step(input int b);
        return (loop.dco.frequency[b][48] - loop.dco.frequency[b][16]) / 32.0;
    endfunction

    function automatic real mean_lsb_ps();
        return ((late_table[corner][16] - late_table[corner][1]) + (early_table[corner][16] - early_table[corner][1])) / 30.0;
    endfunction

    function automatic int nearest_band(input real hz);
        int best = 0;
        for (int b = 1; b < 32; b++)
            if ((loop.dco.frequency[b][32] - hz) ** 2 < (loop.dco.frequency[best][32] - hz) ** 2) best = b;
        return best;
    endfunction

    // runs
    task automatic start_run(input string corner_label, input real scale, input real fine_scale,
                             input int boundary, input real boundary_hz);
        logic [15:0] value;
        monitoring = 1'b0;
        released = 1'b0;
        @(posedge ref_clk);
        #1.3;
        rst_n = 1'b0;
        load_tables(corner_index(corner_label), scale, fine_scale, boundary, boundary_hz);
        repeat (8) @(posedge ref_clk);
        clear_monitors();
        monitoring = 1'b1;
        #0.7;
        rst_n = 1'b1;
        release_cycle = cycle;
        repeat (3) @(posedge ref_clk);
        released = 1'b1;
        check(ben === 1'b0 && en === 1'b0 && oe === 1'b0 && locked === 1'b0,
              $sformatf("after reset ben, en, oe, locked are %b%b%b%b, expected 0000", ben, en, oe, locked));
    endtask

    task automatic check_reset_values();
        logic [15:0] value;
        read_reg(CTRL, value);
        check(value === 16'h0002, $sformatf("CTRL reads %h after reset, expected 0002", value));
        read_reg(RATIO, value);
        check(value[3:0] === 4'd12, $sformatf("RATIO reads %0d after reset, expected 12", value[3:0]));
        read_reg(BAND, value);
        check(value[4:0] === 5'd16, $sformatf("BAND reads %0d after reset, expected 16", value[4:0]));
        read_reg(WORD, value);
        check(value[9:0] === 10'd512, $sformatf("WORD reads %0d after reset, expected 512", value[9:0]));
        read_reg(GAIN, value);
        check(value[11:0] === 12'd256, $sformatf("GAIN reads %0d after reset, expected 256", value[11:0]));
        read_reg(STATUS, value);
        check(value[5:0] === 6'd0, $sformatf("STATUS reads %b after reset, expected no flag", value[5:0]));
    endtask

    task automatic wait_for(input int which, output real took);
        real start = $realtime;
        took = -1.0;
        while ($realtime - start < LOCK_LIMIT_NS) begin
            @(posedge ref_clk);
            if ((which == 0 && locked === 1'b1) || (which == 1 && oe === 1'b1)) begin
                took = $realtime - start;
                return;
            end
        end
    endtask

    // sticky flag seen within the lock limit, polled through STATUS
    task automatic wait_status(input int bit_index, output real took);
        logic [15:0] value;
        real start = $realtime;
        took = -1.0;
        while ($realtime - start < LOCK_LIMIT_NS) begin
            repeat (16) @(posedge ref_clk);
            read_reg(STATUS, value);
            if (value[bit_index] === 1'b1) begin
                took = $realtime - start;
                return;
            end
        end
    endtask

    task automatic enable(input int ratio, input bit relock, output real lock_ns);
        real oe_ns;
        target_hz = ratio * REF_HZ;
        check(ben === 1'b0 && en === 1'b0 && oe === 1'b0 && qen === 1'b0,
              $sformatf("before enable ben, en, oe, qen are %b%b%b%b, expected 0000", ben, en, oe, qen));
        if (ratio != 12) write_reg(RATIO, 16'(ratio));
        write_reg(CTRL, {14'd0, relock, 1'b1});
        wait_for(0, lock_ns);
        check(lock_ns >= 0, $sformatf("no lock within %0.0f ns of enable at N %0d", LOCK_LIMIT_NS, ratio));
        if (lock_ns < 0) return;
        wait_for(1, oe_ns);
        check(oe_ns >= 0 && oe_ns <= OE_AFTER_LOCK_NS,
              $sformatf("oe rose %0.1f ns after lock, expected within %0.0f ns", oe_ns, OE_AFTER_LOCK_NS));
        check(en_rise - ben_rise >= BIAS_SETTLE_NS,
              $sformatf("en rose %0.1f ns after ben, expected at least %0.0f ns", en_rise - ben_rise, BIAS_SETTLE_NS));
    endtask

    // clk_out edges over a number of reference cycles, against N per cycle
    task automatic check_output(input int ratio, input int cycles, input string when);
        int start_edges = clk_out_edges;
        repeat (cycles) @(posedge ref_clk);
        check(clk_out_edges - start_edges >= ratio * cycles - 1 && clk_out_edges - start_edges <= ratio * cycles + 1,
              $sformatf("%0d output edges over %0d reference cycles %s, expected %0d +- 1",
                        clk_out_edges - start_edges, cycles, when, ratio * cycles));
    endtask

    task automatic check_silent(input int cycles, input string when);
        int start_edges = clk_out_edges;
        repeat (cycles) @(posedge ref_clk);
        check(clk_out_edges == start_edges && oe === 1'b0,
              $sformatf("%0d output edges and oe %b over %0d cycles %s, expected none and 0",
                        clk_out_edges - start_edges, oe, cycles, when));
    endtask

    task automatic check_flags(input logic [4:0] expected, input string when);
        logic [15:0] value;
        read_reg(STATUS, value);
        check(value[4:0] === expected,
              $sformatf("STATUS[4:0] %b %s, expected %b (ratio_refused, no_band, cal_fail, lost, locked)",
                        value[4:0], when, expected));
    endtask

    // band, word, count step, band steps and gain against the loaded table
    task automatic check_calibration(input int ratio, input real word_tolerance, input bit inner, output int band_now);
        logic [15:0] value;
        real expected, seen, step, lsb;
        read_reg(BAND_NOW, value);
        band_now = value[4:0];
        check(target_hz >= loop.dco.frequency[band_now][0] && target_hz <= loop.dco.frequency[band_now][63],
              $sformatf("band %0d spans %0.4f to %0.4f GHz, which misses the target %0.4f GHz", band_now,
                        loop.dco.frequency[band_now][0] / 1e9, loop.dco.frequency[band_now][63] / 1e9, target_hz / 1e9));
        expected = word_for(band_now, target_hz);
        read_reg(WORD_NOW, value);
        seen = value[9:0] / 16.0;
        check(expected >= 0 && seen - expected <= word_tolerance && expected - seen <= word_tolerance,
              $sformatf("fine word in use %0.2f, the table gives %0.2f in band %0d (+- %0.1f)", seen, expected,
                        band_now, word_tolerance));
        if (inner)
            check(expected >= 6.0 && expected <= 57.0,
                  $sformatf("lock word %0.2f in band %0d lies outside codes 6 to 57", expected, band_now));

        read_reg(COUNT_STEP, value);
        expected = (loop.dco.frequency[band_now][48] - loop.dco.frequency[band_now][16]) * 256 * REF_PERIOD * 1e-9;
        check(value >= expected - 3 && value <= expected + 3,
              $sformatf("COUNT_STEP %0d in band %0d, the table gives %0.1f (+- 3)", value, band_now, expected));

        read_reg(BAND_STEP, value);
        check(value === 16'hA8A8, $sformatf("BAND_STEP reads %h, expected a8a8 (42 codes each way)", value));
        read_reg(COARSE_STEP, value);
        $display("coarse %s: COARSE_STEP %0.2f codes at %0d|%0d (%s), %0.2f from the table", case_name,
                 value[9:0] / 16.0, value[14:10] - 1, value[14:10], value[15] ? "default" : "measured",
                 coarse_table(value[14:10]));

        // the slope at the lock point sets the loop gain that calibration removes
        read_reg(GAIN_NOW, value);
        seen = word_for(band_now, target_hz);
        step = seen < 0 ? fine_step(band_now)
             : (table_at(band_now, seen + 4.0) - table_at(band_now, seen - 4.0)) / 8.0;
        lsb = mean_lsb_ps();
        expected = 256.0 * (NOMINAL_FINE_HZ / step) * (lsb / NOMINAL_LSB_PS) * (ratio / NOMINAL_RATIO);
        $display("gain %s: GAIN_NOW %0d, %0.0f from the table", case_name, value[11:0], expected);
        check(value[11:0] >= expected / GAIN_FACTOR && value[11:0] <= expected * GAIN_FACTOR,
              $sformatf("GAIN_NOW %0d, expected %0.0f within a factor %0.1f from %0.3f MHz a code, %0.2f ps LSB, N %0d",
                        value[11:0], expected, GAIN_FACTOR, step / 1e6, lsb, ratio));
    endtask

    task automatic check_locked_run(input int ratio, input bit inner);
        int band_now;
        check(p === 3'(ratio - 8), $sformatf("p is %0d, expected %0d", p, ratio - 8));
        repeat (64) @(posedge ref_clk);
        check_output(ratio, 256, "in lock");
        check_calibration(ratio, 1.0, inner, band_now);
        check_flags(5'b00001, "in lock");
    endtask

    task automatic hold_lock(input int ratio, input int cycles);
        int falls = locked_falls;
        check_output(ratio, cycles, "while holding lock");
        check(locked_falls == falls && locked === 1'b1 && oe === 1'b1,
              $sformatf("locked fell %0d times over %0d cycles, locked %b oe %b at the end", locked_falls - falls,
                        cycles, locked, oe));
    endtask

    task automatic shutdown();
        monitoring = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
    endtask

    // case 1: cold start
    task automatic cold_start(input string corner_label, input int ratio);
        real lock_ns;
        begin_case($sformatf("cold_start_%s_n%0d", corner_label, ratio));
        start_run(corner_label, 1.0, 1.0, 32, 0.0);
        check_reset_values();
        enable(ratio, 1'b1, lock_ns);
        if (lock_ns >= 0) begin
            $display("lock %s %0.3f us", case_name, lock_ns / 1000.0);
            check_locked_run(ratio, 1'b0);
            hold_lock(ratio, 500);
        end
        shutdown();
        end_case();
    endtask

    // case 1b: cold start with the fine slope of every band scaled about code 32
    task automatic cold_start_fine(input string corner_label, input int ratio, input real fine_scale);
        real lock_ns;
        logic [15:0] value;
        begin_case($sformatf("fine_step_%s_n%0d_%0.0fpct", corner_label, ratio, 100 * fine_scale));
        start_run(corner_label, 1.0, fine_scale, 32, 0.0);
        enable(ratio, 1'b1, lock_ns);
        if (lock_ns >= 0) begin
            $display("lock %s %0.3f us", case_name, lock_ns / 1000.0);
            check_locked_run(ratio, 1'b0);
            read_reg(GAIN_NOW, value);
            $display("gain %s: scale %0d against its floor of 47", case_name, value[11:0]);
            check(value[11:0] > 12'd47, $sformatf("gain scale %0d at its floor of 47", value[11:0]));
            hold_lock(ratio, 500);
        end
        shutdown();
        end_case();
    endtask

    // case 2: the corner's table scaled so that the target lies offset above a band's code 32
    task automatic band_edge(input string corner_label, input int ratio, input real offset_hz);
        real lock_ns, scale;
        int b;
        logic [15:0] value;
        begin_case($sformatf("band_edge_%s_n%0d_%0.0fmhz", corner_label, ratio, offset_hz / 1e6));
        load_tables(corner_index(corner_label), 1.0, 1.0, 32, 0.0);
        b = nearest_band(ratio * REF_HZ - offset_hz);
        scale = (ratio * REF_HZ - offset_hz) / loop.dco.frequency[b][32];
        start_run(corner_label, scale, 1.0, 32, 0.0);
        enable(ratio, 1'b1, lock_ns);
        if (lock_ns >= 0) begin
            check_locked_run(ratio, 1'b1);
            read_reg(BAND_NOW, value);
            $display("band %s: band %0d chosen, the target lies %0.1f MHz above code 32 of band %0d", case_name,
                     value[4:0], offset_hz / 1e6, b);
        end
        shutdown();
        end_case();
    endtask

    // cases 3 and 4: a failure that must leave the output off without a relock loop
    task automatic refused_start(input string name, input real scale, input real fine_scale, input int ratio,
                                 input int expected_flag);
        real took;
        int bands, gates;
        logic [15:0] value, state;
        begin_case(name);
        start_run("tt", scale, fine_scale, 32, 0.0);
        target_hz = ratio * REF_HZ;
        if (ratio != 12) write_reg(RATIO, 16'(ratio));
        write_reg(CTRL, 16'h0003);
        wait_status(expected_flag, took);
        check(took >= 0, $sformatf("STATUS bit %0d not set within %0.0f ns", expected_flag, LOCK_LIMIT_NS));
        repeat (64) @(posedge ref_clk);
        read_reg(STATUS, state);
        bands = band_changes;
        gates = qen_changes;
        check_silent(1250, "after the failure");
        read_reg(STATUS, value);
        check(value[5:0] === (6'd1 << expected_flag),
              $sformatf("STATUS[5:0] %b 5 us after the failure, expected only bit %0d", value[5:0], expected_flag));
        check(value[11:8] === state[11:8],
              $sformatf("sequencer state moved from %0d to %0d after the failure", state[11:8], value[11:8]));
        check(band_changes == bands && qen_changes == gates,
              $sformatf("%0d band line and %0d qen changes in 5 us after the failure, expected none",
                        band_changes - bands, qen_changes - gates));
        check(tracked_cycles == 0,
              $sformatf("the loop tracked for %0d cycles (fine codes other than 16, 32 and 48) before failing",
                        tracked_cycles));
        check(locked_rises == 0 && oe_rises == 0 && clk_out_edges == 0,
              $sformatf("locked rose %0d times, oe %0d times, %0d output edges, expected none", locked_rises,
                        oe_rises, clk_out_edges));
        if (expected_flag == CAL_FAIL) begin
            read_reg(COUNT_STEP, value);
            check(count_band >= 0, "no count at fine code 48 before the failure");
            if (count_band >= 0) begin
                took = (loop.dco.frequency[count_band][48] - loop.dco.frequency[count_band][16]) * 256 * REF_PERIOD
                     * 1e-9;
                check(value >= took - 3 && value <= took + 3,
                      $sformatf("COUNT_STEP %0d in band %0d, the table gives %0.1f (+- 3)", value, count_band, took));
            end
        end
        shutdown();
        end_case();
    endtask

    // step at a boundary in codes, the rise of the two bands' mean over codes 16 and 48 against their
    // mean slope, as the calibration counts it
    function automatic real coarse_table(input int upper);
        real rise, slope;
        if (upper < 1 || upper > 31) return -1.0;
        rise = (loop.dco.frequency[upper][16] + loop.dco.frequency[upper][48]
                - loop.dco.frequency[upper - 1][16] - loop.dco.frequency[upper - 1][48]) / 2;
        slope = (loop.dco.frequency[upper][48] - loop.dco.frequency[upper][16]
                 + loop.dco.frequency[upper - 1][48] - loop.dco.frequency[upper - 1][16]) / 64;
        return rise / slope;
    endfunction

    // case 5: drift across the coarse boundary between bands 15 and 16, whose step is set in codes,
    // measured by the calibration and taken in lock from COARSE_STEP
    task automatic drift(input string name, input real step_codes, input int start_band, input real start_word,
                         input real codes_per_us);
        real lock_ns, shift, scale, k, drift_start, measured, measured_step, expected, seen;
        int band_now, band_after, falls, edges, cycles_before;
        logic [15:0] value;
        begin_case(name);
        load_tables(corner_index("tt"), 1.0, 1.0, 32, 0.0);
        k = (fine_step(15) + fine_step(16)) / 2;
        shift = step_codes * k - (loop.dco.frequency[16][32] - loop.dco.frequency[15][32]);
        load_tables(corner_index("tt"), 1.0, 1.0, 16, shift);
        scale = 12 * REF_HZ / table_at(start_band, start_word);
        start_run("tt", scale, 1.0, 16, shift);
        enable(12, 1'b1, lock_ns);
        if (lock_ns < 0) begin
            shutdown();
            end_case();
            return;
        end
        check_locked_run(12, 1'b1);
        read_reg(BAND_NOW, value);
        band_now = value[4:0];
        check(band_now == start_band, $sformatf("locked in band %0d, the case needs band %0d", band_now, start_band));
        read_reg(BAND_STEP, value);
        check(value === 16'hA8A8, $sformatf("BAND_STEP reads %h, expected a8a8 (42 codes each way)", value));
        read_reg(COARSE_STEP, value);
        measured_step = value[9:0] / 16.0;
        check(value[15] === 1'b0 && value[14:10] == 5'd16,
              $sformatf("COARSE_STEP reads %h, expected a measured step at boundary 15|16", value));
        $display("drift %s: COARSE_STEP %0.2f codes, %0.2f from the table", case_name, measured_step,
                 coarse_table(16));

        // drift towards the rail that steps across the boundary
        falls = locked_falls;
        saturated = 0;
        edges = clk_out_edges;
        cycles_before = cycle;
        drift_start = $realtime;
        loop.dco.drift_start = $realtime;
        loop.dco.drift_hz_per_ns = (start_band == 16 ? 1 : -1) * codes_per_us * k / 1000.0;
        watch_jump = 1'b1;
        band_after = band_now;
        while (band_after == band_now && $realtime - drift_start < 40000.0) begin
            repeat (32) @(posedge ref_clk);
            read_reg(BAND_NOW, value);
            band_after = value[4:0];
        end
        check(band_after == (start_band == 16 ? 15 : 16),
              $sformatf("band %0d after %0.1f us of drift, expected %0d", band_after,
                        ($realtime - drift_start) / 1000.0, start_band == 16 ? 15 : 16));
        measured = ($realtime - drift_start) / 1000.0;
        largest_code = 0;
        repeat (64) @(posedge ref_clk);
        $display("band step %s after %0.2f us of drift, largest TDC code %0d in the next 64 cycles", case_name,
                 measured, largest_code);
        check(largest_code < 16, $sformatf("TDC code reached %0d within 64 cycles of the band step", largest_code));
        // the integral must move by the step read from COARSE_STEP before the drift, not by a nominal one
        expected = (table_at(band_after, before_word + (start_band == 16 ? measured_step : -measured_step))
                    - table_at(band_after, before_word)) / fine_step(band_after);
        seen = (after_hz - table_at(band_after, before_word)) / fine_step(band_after);
        check(band_jumped && after_samples == 2 && seen - expected <= 1.5 && expected - seen <= 1.5,
              $sformatf("the integral moved by %0.2f codes at the band step, COARSE_STEP gave %0.2f (+- 1.5)", seen,
                        expected));
        watch_jump = 1'b0;
        repeat (512) @(posedge ref_clk);
        check(locked_falls == falls && locked === 1'b1,
              $sformatf("locked fell %0d times during the drift", locked_falls - falls));
        check(saturated == 0, $sformatf("%0d saturated TDC samples during the drift", saturated));
        check(clk_out_edges - edges >= 12 * (cycle - cycles_before) - 1
              && clk_out_edges - edges <= 12 * (cycle - cycles_before) + 1,
              $sformatf("%0d output edges over the %0d cycles of drift, expected %0d +- 1", clk_out_edges - edges,
                        cycle - cycles_before, 12 * (cycle - cycles_before)));
        read_reg(WORD_NOW, value);
        measured = word_for(band_after, 12 * REF_HZ - loop.dco.drift_hz_per_ns * ($realtime - drift_start));
        check(measured >= 0 && value[9:0] / 16.0 - measured <= 1.5 && measured - value[9:0] / 16.0 <= 1.5,
              $sformatf("fine word %0.2f after the band step, the drifted table gives %0.2f", value[9:0] / 16.0,
                        measured));
        check_flags(5'b00001, "after the drift");
        loop.dco.drift_hz_per_ns = 0.0;
        shutdown();
        end_case();
    endtask

    // band steps in lock seen on the network lines, counted by direction while a multi-step drift runs
    logic watch_steps = 1'b0;
    int steps_down = 0;
    int steps_up = 0;
    int step_band = -1;
    int step_jumps = 0;
    real step_times [$];
    real largest_error_ps = 0.0;

    // the detector's span is the time error of the last comparison
    always @(negedge ref_clk) if (watch_steps && loop.detector.span_ps > largest_error_ps)
        largest_error_ps = loop.detector.span_ps;

    always @(posedge ref_clk) begin
        #0.5;
        if (!watch_steps) begin
            step_band = loop.dco.band;
        end else if (loop.dco.band != step_band) begin
            if (loop.dco.band == step_band - 1) steps_down++;
            else if (loop.dco.band == step_band + 1) steps_up++;
            else step_jumps++;
            step_times.push_back($realtime);
            step_band = loop.dco.band;
        end
    end

    // case 5b: the measured table drifts until the loop has stepped three bands one way, then back
    task automatic drift_steps(input string corner_label, input int ratio, input real codes_per_us,
                               input string rate_label);
        real lock_ns, k, rate, leg_start, leg_limit, drift_begin;
        int band_start, falls, edges, cycles_before, largest, down_first, wanted_down, wanted_up;
        logic [15:0] value;
        begin_case($sformatf("drift_steps_%s_n%0d_%s", corner_label, ratio, rate_label));
        start_run(corner_label, 1.0, 1.0, 32, 0.0);
        enable(ratio, 1'b1, lock_ns);
        if (lock_ns < 0) begin
            shutdown();
            end_case();
            return;
        end
        check_locked_run(ratio, 1'b0);
        read_reg(BAND_NOW, value);
        band_start = value[4:0];

        // a rising frequency walks the fine code down and steps the band down
        down_first = band_start >= 3 ? 1 : 0;
        k = fine_step(band_start);
        rate = codes_per_us * k / 1000.0;
        leg_limit = 1000.0 * 4 * 42 / codes_per_us;
        falls = locked_falls;
        saturated = 0;
        largest_code = 0;
        edges = clk_out_edges;
        cycles_before = cycle;
        steps_down = 0;
        steps_up = 0;
        step_jumps = 0;
        step_times.delete();
        largest_error_ps = 0.0;
        watch_steps = 1'b1;
        drift_begin = $realtime;

        for (int leg = 0; leg < 2; leg++) begin
            leg_start = $realtime;
            loop.dco.set_drift((leg == 0) == (down_first == 1) ? rate : -rate);
            wanted_down = down_first == 1 ? 3 : (leg == 1 ? 3 : 0);
            wanted_up = down_first == 1 ? (leg == 1 ? 3 : 0) : 3;
            while (!(steps_down >= wanted_down && steps_up >= wanted_up) && $realtime - leg_start < leg_limit
                   && locked === 1'b1)
                @(posedge ref_clk);
            repeat (64) @(posedge ref_clk);
        end
        loop.dco.set_drift(0.0);
        repeat (256) @(posedge ref_clk);
        watch_steps = 1'b0;

        $display("drift %s: band %0d, %0d steps down and %0d up over %0.1f us, largest TDC code %0d", case_name,
                 band_start, steps_down, steps_up, ($realtime - drift_begin) / 1000.0, largest_code);
        foreach (step_times[n]) $display("drift %s: band step %0d at %0.2f us", case_name, n,
                                         (step_times[n] - drift_begin) / 1000.0);
        $display("drift %s: holds %0d, band steps %0d down %0d up, largest |time error| %0.1f ps, saturated samples %0d",
                 case_name, locked_falls == falls && locked === 1'b1 ? 1 : 0, steps_down, steps_up, largest_error_ps,
                 saturated);
        check(steps_down == 3 && steps_up == 3 && step_jumps == 0,
              $sformatf("%0d band steps down, %0d up and %0d jumps, expected 3, 3 and none", steps_down, steps_up,
                        step_jumps));
        read_reg(BAND_NOW, value);
        check(value[4:0] == 5'(band_start), $sformatf("band %0d after the drift, expected %0d", value[4:0], band_start));
        check(locked_falls == falls && locked === 1'b1 && oe === 1'b1,
              $sformatf("locked fell %0d times during the drift, locked %b oe %b at the end", locked_falls - falls,
                        locked, oe));
        check(saturated == 0, $sformatf("%0d saturated TDC samples during the drift", saturated));
        check(clk_out_edges - edges >= ratio * (cycle - cycles_before) - 1
              && clk_out_edges - edges <= ratio * (cycle - cycles_before) + 1,
              $sformatf("%0d output edges over the %0d cycles of drift, expected %0d +- 1", clk_out_edges - edges,
                        cycle - cycles_before, ratio * (cycle - cycles_before)));
        check_flags(5'b00001, "after the drift");
        shutdown();
        end_case();
    endtask

    // case 6: a frequency jump beyond the fine range loses lock
    task automatic loss(input string name, input string corner_label, input int ratio, input bit relock,
                        input real jump);
        real lock_ns, start, relock_ns;
        int band_before, band_now, bands;
        logic [15:0] value;
        begin_case(name);
        start_run(corner_label, 1.0, 1.0, 32, 0.0);
        enable(ratio, relock, lock_ns);
        if (lock_ns < 0) begin
            shutdown();
            end_case();
            return;
        end
        check_locked_run(ratio, 1'b0);
        read_reg(BAND_NOW, value);
        band_before = value[4:0];

        shift_table(jump * target_hz);
        start = $realtime;
        while (locked === 1'b1 && $realtime - start < 2000.0) @(posedge ref_clk);
        check(locked === 1'b0, $sformatf("locked still high 2 us after a %0.0f %% frequency jump", 100 * jump));
        $display("loss %s after %0.1f ns", case_name, $realtime - start);
        repeat (3) @(posedge ref_clk);
        check(oe === 1'b0, $sformatf("oe %b three cycles after locked fell", oe));
        read_reg(STATUS, value);
        check(value[LOST] === 1'b1, "STATUS.lost not set after the loss");

        if (relock) begin
            start = locked_fall;
            wait_for(0, relock_ns);
            check(relock_ns >= 0 && $realtime - start <= LOCK_LIMIT_NS,
                  $sformatf("no relock within %0.0f ns of the loss", LOCK_LIMIT_NS));
            if (relock_ns >= 0) begin
                $display("relock %s %0.3f us after the loss", case_name, ($realtime - start) / 1000.0);
                wait_for(1, relock_ns);
                check(relock_ns >= 0, "oe not raised after the relock");
                repeat (64) @(posedge ref_clk);
                check_output(ratio, 256, "after the relock");
                check_calibration(ratio, 1.0, 1'b0, band_now);
                check(band_now != band_before, $sformatf("band %0d after the relock, the same as before the jump",
                                                         band_now));
                check_flags(5'b00011, "after the relock");
                write_reg(STATUS, 16'h0002);
                check_flags(5'b00001, "after clearing lost");
            end
        end else begin
            bands = band_changes;
            check_silent(2500, "after the loss without relock");
            check(locked === 1'b0 && locked_rises == 1,
                  $sformatf("locked %b and rose %0d times without relock, expected 0 and once", locked, locked_rises));
            check(band_changes == bands, $sformatf("%0d band line changes without relock", band_changes - bands));
            write_reg(STATUS, 16'h0002);
            check_flags(5'b00000, "after clearing lost without relock");

            // a new enable starts the whole sequence again
            write_reg(CTRL, 16'h0000);
            repeat (64) @(posedge ref_clk);
            enable(ratio, 1'b0, relock_ns);
            if (relock_ns >= 0) begin
                repeat (64) @(posedge ref_clk);
                check_output(ratio, 256, "after a new enable");
                check_calibration(ratio, 1.0, 1'b0, band_now);
                check_flags(5'b00001, "after a new enable");
            end
        end
        shutdown();
        end_case();
    endtask

    // case 7: ratio change in both directions
    task automatic ratio_change(input string corner_label, input int first, input int second);
        real lock_ns, start, oe_ns;
        logic [15:0] value;
        int from, to, moves;
        begin_case($sformatf("ratio_change_%s", corner_label));
        start_run(corner_label, 1.0, 1.0, 32, 0.0);
        enable(first, 1'b1, lock_ns);
        if (lock_ns < 0) begin
            shutdown();
            end_case();
            return;
        end
        check_locked_run(first, 1'b0);
        // declarations inside the loop body would turn break into continue in Icarus
        for (int step = 0; step < 2; step++) begin
            from = step == 0 ? first : second;
            to = step == 0 ? second : first;
            moves = p_changes;
            start = $realtime;
            write_reg(RATIO, 16'(to));
            target_hz = to * REF_HZ;
            while (p === 3'(from - 8) && $realtime - start < 2000.0) @(posedge ref_clk);
            check(p === 3'(to - 8), $sformatf("p %0d 2 us after a RATIO write of %0d", p, to));
            check(oe_fall > start && oe_fall < p_change,
                  $sformatf("oe fell at %0.1f ns, p moved at %0.1f ns, RATIO written at %0.1f ns", oe_fall, p_change,
                            start));
            check(p_changes - moves == 1, $sformatf("p moved %0d times on one ratio change", p_changes - moves));
            wait_for(0, lock_ns);
            check(lock_ns >= 0 && $realtime - start <= LOCK_LIMIT_NS,
                  $sformatf("no lock at N %0d within %0.0f ns of the RATIO write", to, LOCK_LIMIT_NS));
            if (lock_ns < 0 || $realtime - start > LOCK_LIMIT_NS) break;
            $display("relock %s %0d to %0d %0.3f us", case_name, from, to, ($realtime - start) / 1000.0);
            wait_for(1, oe_ns);
            check(oe_ns >= 0 && oe_rise >= locked_rise,
                  $sformatf("oe rose at %0.1f ns, lock at %0.1f ns", oe_rise, locked_rise));
            read_reg(RATIO, value);
            check(value[3:0] === 4'(to), $sformatf("RATIO reads %0d, expected %0d", value[3:0], to));
            check_locked_run(to, 1'b0);
        end
        shutdown();
        end_case();
    endtask

    // case 8: a reset while the band search or the calibration runs, then a clean start
    task automatic reset_during(input string name, input string corner_label, input bit in_calibration);
        real lock_ns, start, asserted;
        logic [15:0] value;
        int bands;
        begin_case(name);
        start_run(corner_label, 1.0, 1.0, 32, 0.0);
        target_hz = 12 * REF_HZ;
        write_reg(CTRL, 16'h0003);
        start = $realtime;
        bands = band_changes;
        if (in_calibration) begin
            while (!(loop.dco.fine == 16 && en === 1'b1) && $realtime - start < LOCK_LIMIT_NS) @(posedge ref_clk);
            check(loop.dco.fine == 16, "the calibration never set fine code 16");
            repeat (100) @(posedge ref_clk);
        end else begin
            while (!(band_changes - bands >= 3 && en === 1'b1) && $realtime - start < LOCK_LIMIT_NS)
                @(posedge ref_clk);
            check(band_changes - bands >= 3, "the band search never moved the band lines");
            repeat (20) @(posedge ref_clk);
        end
        read_reg(STATUS, value);
        check(value[BUSY] === 1'b1 && value[LOCKED] === 1'b0,
              $sformatf("STATUS busy %b locked %b before the reset, expected 1 and 0", value[BUSY], value[LOCKED]));
        #1.1;
        rst_n = 1'b0;
        asserted = $realtime;
        #0.5;
        check(oe === 1'b0 && locked === 1'b0, $sformatf("oe %b locked %b 0.5 ns into the reset", oe, locked));
        repeat (4) @(posedge ref_clk);
        check(en === 1'b0 && ben === 1'b0 && qen === 1'b0,
              $sformatf("en %b ben %b qen %b four cycles into the reset", en, ben, qen));
        #0.7;
        rst_n = 1'b1;
        release_cycle = cycle;
        repeat (3) @(posedge ref_clk);
        check_reset_values();
        enable(12, 1'b1, lock_ns);
        if (lock_ns >= 0) check_locked_run(12, 1'b0);
        shutdown();
        end_case();
    endtask

    // case 9: refused ratio writes
    task automatic ratio_refused();
        real lock_ns;
        logic [15:0] value;
        logic [3:0] refused [0:3] = '{4'd7, 4'd13, 4'd0, 4'd15};
        int falls, oe_drops;
        begin_case("ratio_refused");
        start_run("tt", 1.0, 1.0, 32, 0.0);
        write_reg(RATIO, 16'd13);
        read_reg(RATIO, value);
        check(value[3:0] === 4'd12 && p === 3'd4,
              $sformatf("RATIO %0d and p %0d after refusing 13 while disabled, expected 12 and 4", value[3:0], p));
        check_flags(5'b10000, "after refusing 13 while disabled");
        write_reg(STATUS, 16'h0010);
        check_flags(5'b00000, "after clearing ratio_refused");
        enable(12, 1'b1, lock_ns);
        if (lock_ns >= 0) begin
            check_locked_run(12, 1'b0);
            falls = locked_falls;
            oe_drops = oe_falls;
            foreach (refused[k]) begin
                write_reg(RATIO, {12'hab0, refused[k]});
                repeat (4) @(posedge ref_clk);
                check_flags(5'b10001, $sformatf("after a RATIO write of %0d", refused[k]));
                read_reg(RATIO, value);
                check(value[3:0] === 4'd12 && p === 3'd4,
                      $sformatf("RATIO %0d and p %0d after a write of %0d, expected 12 and 4", value[3:0], p,
                                refused[k]));
                write_reg(STATUS, 16'h0010);
                check_flags(5'b00001, "after clearing ratio_refused");
            end
            check(locked_falls == falls && oe_falls == oe_drops,
                  $sformatf("locked fell %0d and oe %0d times during refused writes", locked_falls - falls,
                            oe_falls - oe_drops));
            check_output(12, 256, "after refused writes");
        end
        shutdown();
        end_case();
    endtask

    // case 10: order of ben, en and oe
    task automatic start_and_reset_order();
        real lock_ns, asserted, enabled;
        int edges;
        begin_case("start_and_reset_order");
        start_run("tt", 1.0, 1.0, 32, 0.0);
        enabled = $realtime;
        enable(12, 1'b1, lock_ns);
        check(ben_rise > enabled && en_rise > ben_rise,
              $sformatf("ben rose at %0.1f ns and en at %0.1f ns after the enable write at %0.1f ns", ben_rise,
                        en_rise, enabled));
        if (lock_ns >= 0) begin
            check(oe_rise >= locked_rise && locked_rise > en_rise,
                  $sformatf("en rose at %0.1f ns, lock at %0.1f ns, oe at %0.1f ns", en_rise, locked_rise, oe_rise));
            repeat (100) @(posedge ref_clk);

            // a reset while the output runs clears oe, en and ben at once, because ref_clk may be stopped then
            #1.3;
            rst_n = 1'b0;
            asserted = $realtime;
            #0.2;
            check(oe === 1'b0 && en === 1'b0 && ben === 1'b0,
                  $sformatf("oe %b, en %b and ben %b 0.2 ns after reset, expected all low", oe, en, ben));
            repeat (2) @(posedge ref_clk);
            check(!gate_open && clk_out === 1'b0, "output gate still open two cycles after reset");
            check(en === 1'b0 && ben === 1'b0 && f === 63'd0 && c === 3'd0 && m === 7'd0,
                  "en, ben and the lines not at their reset values two cycles after reset");
            #0.7;
            rst_n = 1'b1;
            release_cycle = cycle;
            repeat (3) @(posedge ref_clk);

            // disable through CTRL
            enable(12, 1'b1, lock_ns);
            if (lock_ns >= 0) begin
                repeat (100) @(posedge ref_clk);
                asserted = $realtime;
                write_reg(CTRL, 16'h0002);
                while (en === 1'b1 && $realtime - asserted < 2000.0) @(posedge ref_clk);
                check(oe === 1'b0 && oe_fall > asserted && en_fall - oe_fall >= REF_PERIOD,
                      $sformatf("disable: oe fell at %0.1f ns, en at %0.1f ns, expected oe a cycle or more first",
                                oe_fall, en_fall));
                check(!gate_open, "output gate still open when en fell on disable");
                repeat (4) @(posedge ref_clk);
                check(ben === 1'b0 && ben_fall >= en_fall,
                      $sformatf("ben %b, fell at %0.1f ns, en at %0.1f ns", ben, ben_fall, en_fall));
            end
        end
        shutdown();
        end_case();
    endtask

    // case 11: the logic's switching in a cold start or in a held lock, dumped for the flow's power
    // analysis. It runs only with +case=power, and +window picks the part that is dumped.
    task automatic power_window(input string window, input string path);
        real lock_ns, oe_ns, start;
        begin_case($sformatf("power_%s_tt_n12", window));
        check(window == "cold" || window == "locked", $sformatf("unknown power window %s", window));
        check(path != "", "no dump file given with +vcd");
        start_run("tt", 1.0, 1.0, 32, 0.0);
        target_hz = 12 * REF_HZ;
        $dumpfile(path);
        start = $realtime;
        if (window == "cold") $dumpvars(0, dut);
        write_reg(CTRL, 16'h0003);
        wait_for(0, lock_ns);
        check(lock_ns >= 0, $sformatf("no lock within %0.0f ns of enable at N 12", LOCK_LIMIT_NS));
        if (lock_ns >= 0 && window == "locked") begin
            wait_for(1, oe_ns);
            check(oe_ns >= 0 && oe_ns <= OE_AFTER_LOCK_NS,
                  $sformatf("oe rose %0.1f ns after lock, expected within %0.0f ns", oe_ns, OE_AFTER_LOCK_NS));
            repeat (64) @(posedge ref_clk);
            start = $realtime;
            $dumpvars(0, dut);
            hold_lock(12, 1000);
        end
        $dumpflush;
        $display("window %s: %0.3f to %0.3f ns", case_name, start, $realtime);
        end_case();
    endtask

    string drift_corners [2] = '{"tt", "ss"};

    initial begin
        string path, window, dump_path;
        if (!$value$plusargs("tables=%s", path)) path = "tables.txt";
        void'($value$plusargs("case=%s", filter));
        read_tables(path);

        if (selected("cold_start")) begin
            cold_start("tt", 8);
            cold_start("tt", 12);
            cold_start("ss", 8);
            cold_start("ss", 12);
            cold_start("ff", 8);
            cold_start("ff", 12);
        end
        if (selected("band_edge")) begin
            band_edge("tt", 12, 60.0e6);
            band_edge("tt", 12, 90.0e6);
            band_edge("ss", 10, 75.0e6);
            band_edge("ff", 8, 75.0e6);
        end
        if (selected("out_of_range")) begin
            refused_start("out_of_range_above", 0.70, 1.0, 12, NO_BAND);
            refused_start("out_of_range_below", 1.45, 1.0, 8, NO_BAND);
        end
        if (selected("cal_window")) begin
            refused_start("cal_window_small", 1.0, 1.0 / 16, 12, CAL_FAIL);
            refused_start("cal_window_large", 1.0, 16.0, 12, CAL_FAIL);
        end
        if (selected("drift")) begin
            drift("drift_up_step30", 30.0, 16, 26.0, 1.5);
            drift("drift_down_step50", 50.0, 15, 38.0, 1.5);
            drift("drift_up_step40", 40.0, 16, 26.0, 1.5);
            drift("drift_down_step44", 44.0, 15, 38.0, 1.5);
        end
        if (selected("drift_steps")) begin
            // At ff, N = 8 a fine code moves the phase about five times as far as nominal, so the calibration
            // cuts the integral gain to a fifth and a ramp of 6 codes a us alone holds the tdc near code 14 of 16.
            // 3 codes a us is run there as well, above the 2.8 that a supply ramp of 5 mV a us gives.
            drift_steps("ff", 8, 1.5, "1p5");
            drift_steps("ff", 8, 3.0, "3p0");
            drift_steps("ff", 8, 6.0, "6p0");
            drift_steps("ff", 12, 1.5, "1p5");
            drift_steps("ff", 12, 6.0, "6p0");
            foreach (drift_corners[n]) begin
                drift_steps(drift_corners[n], 8, 1.5, "1p5");
                drift_steps(drift_corners[n], 8, 6.0, "6p0");
                drift_steps(drift_corners[n], 12, 1.5, "1p5");
                drift_steps(drift_corners[n], 12, 6.0, "6p0");
            end
        end
        if (selected("fine_step")) cold_start_fine("ff", 8, 1.1);
        if (selected("lost")) begin
            loss("lost_relock", "tt", 12, 1'b1, -0.2);
            loss("lost_no_relock", "ss", 8, 1'b0, 0.2);
        end
        if (selected("ratio_change")) begin
            ratio_change("tt", 8, 12);
            ratio_change("ff", 12, 8);
        end
        if (selected("reset_during")) begin
            reset_during("reset_in_search", "tt", 1'b0);
            reset_during("reset_in_calibration", "ss", 1'b1);
        end
        if (selected("ratio_refused")) ratio_refused();
        if (selected("order")) start_and_reset_order();
        if (filter == "power") begin
            if (!$value$plusargs("window=%s", window)) window = "";
            if (!$value$plusargs("vcd=%s", dump_path)) dump_path = "";
            power_window(window, dump_path);
        end

        $display("cases = %0d", cases_run);
        $display("checks = %0d", total_checks);
        $display("failures = %0d", total_failures);
        $finish;
    end

    // port trace for debugging, every 16 reference cycles with +trace
    bit trace = 1'b0;
    initial trace = $test$plusargs("trace");
    always @(negedge ref_clk) begin
        if (trace && monitoring && cycle % 16 == 0)
            $display("trace %0.0f ns ben %b en %b qen %b oe %b locked %b p %0d band %0d fine %0d dco %0.4f GHz t %0d lead %b",
                     $realtime, ben, en, qen, oe, locked, p, loop.dco.band, loop.dco.fine, loop.dco.now_hz / 1e9,
                     $countones(t), lead);
    end

    // a hung wait must not hang the bench
    initial begin
        #5000000;
        $display("FAIL watchdog: the testbench ran past 5 ms of simulated time");
        $finish;
    end

endmodule
