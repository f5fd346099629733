`timescale 1ns / 1ps

module seq_tb;

    localparam real VHi = 0.90;
    localparam real VLo = 0.70;
    localparam real Slope = 0.4e-3;        // V/ns
    localparam real Hysteresis = 5e-3;
    localparam real Step = 0.5;
    localparam real ComparatorDelay = 6.0;
    localparam real ReturnDelay = 4.0;
    localparam real HalfPeriod = (VHi - VLo) / Slope;
    localparam real MinGap = 2.0;

    logic en = 1'b0;
    logic bias_good = 1'b0;
    logic cmp;
    logic phi_d;
    logic phi, sel_a, sel_b, rch_a, rch_b, dis_a, dis_b, clk, ready, rst_n;

    sequencer dut (
        .en       (en),
        .bias_good(bias_good),
        .cmp      (cmp),
        .phi_d    (phi_d),
        .phi      (phi),
        .sel_a    (sel_a),
        .sel_b    (sel_b),
        .rch_a    (rch_a),
        .rch_b    (rch_b),
        .dis_a    (dis_a),
        .dis_b    (dis_b),
        .clk      (clk),
        .ready    (ready),
        .rst_n    (rst_n)
    );

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // capacitors and comparator
    real va = 0.0;
    real vb = 0.0;
    logic decision = 1'b0;
    logic comparator_out = 1'b0;
    logic force_low = 1'b0;

    always #(Step) begin
        real diff;
        if (!en) begin
            va = 0.0;
            vb = 0.0;
        end else begin
            if (rch_a) va = VHi;
            else if (dis_a) va = va - Slope * Step;
            if (rch_b) vb = VHi;
            else if (dis_b) vb = vb - Slope * Step;
        end
        if (sel_a) begin
            diff = va - VLo;
            if (diff > Hysteresis / 2) decision = 1'b1;
            else if (diff < -Hysteresis / 2) decision = 1'b0;
        end else if (sel_b) begin
            diff = VLo - vb;
            if (diff > Hysteresis / 2) decision = 1'b1;
            else if (diff < -Hysteresis / 2) decision = 1'b0;
        end
    end

    always @(decision) comparator_out <= #(ComparatorDelay) decision;

    assign cmp = en & comparator_out & ~force_low;

    // tdelay
    logic phi_late = 1'b1;
    always @(phi) phi_late <= #(ReturnDelay) phi;
    assign phi_d = rst_n ? phi_late : 1'b1;

    // event count
    logic evt_seen;
    int events = 0;
    assign evt_seen = cmp ^ phi_d;
    always @(posedge evt_seen) if (rst_n) events++;

    // unknown outputs
    logic checking_unknown = 1'b0;
    wire [9:0] outputs = {phi, sel_a, sel_b, rch_a, rch_b, dis_a, dis_b, clk, ready, rst_n};
    always @(outputs or checking_unknown) begin
        #0.001;
        if (checking_unknown && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("FAIL at %0.1f ns: unknown output %b", $realtime, outputs);
        end
    end

    // overlap and break before make
    realtime fell_sel_a = -1e9, fell_sel_b = -1e9, fell_rch_a = -1e9, fell_rch_b = -1e9;
    realtime fell_dis_a = -1e9, fell_dis_b = -1e9;
    always @(negedge sel_a) fell_sel_a = $realtime;
    always @(negedge sel_b) fell_sel_b = $realtime;
    always @(negedge rch_a) fell_rch_a = $realtime;
    always @(negedge rch_b) fell_rch_b = $realtime;
    always @(negedge dis_a) fell_dis_a = $realtime;
    always @(negedge dis_b) fell_dis_b = $realtime;

    always @(sel_a or sel_b or rch_a or rch_b or dis_a or dis_b) begin
        #0.001;
        if (rst_n === 1'b1) begin
            if (sel_a && sel_b) fail("sel_a and sel_b both high");
            if (dis_a && dis_b) fail("dis_a and dis_b both high");
            if (rch_a && sel_a) fail("rch_a and sel_a both high");
            if (rch_b && sel_b) fail("rch_b and sel_b both high");
        end
    end

    task automatic check_gap(input string what, input realtime fell);
        if (rst_n === 1'b1 && $realtime - fell < MinGap)
            fail($sformatf("%s made %0.3f ns after the break", what, $realtime - fell));
    endtask

    always @(posedge sel_b) check_gap("sel_b", fell_sel_a);
    always @(posedge sel_a) check_gap("sel_a", fell_sel_b);
    always @(posedge dis_b) check_gap("dis_b", fell_dis_a);
    always @(posedge dis_a) check_gap("dis_a", fell_dis_b);
    always @(posedge rch_a) check_gap("rch_a", fell_sel_a);
    always @(posedge rch_b) check_gap("rch_b", fell_sel_b);
    always @(posedge sel_a) check_gap("sel_a after rch_a", fell_rch_a);
    always @(posedge sel_b) check_gap("sel_b after rch_b", fell_rch_b);

    // clk follows phi only while ready
    always @(clk or phi or ready) begin
        #0.001;
        if (ready === 1'b1 && clk !== phi) fail("clk differs from phi while ready");
        if (ready !== 1'b1 && clk !== 1'b0) fail("clk high before ready");
    end

    // half-period length while running
    realtime last_toggle = 0;
    logic check_period = 1'b0;
    logic arm_period = 1'b0;
    always @(phi) begin
        if (check_period && rst_n === 1'b1) begin
            if ($realtime - last_toggle < 0.9 * HalfPeriod || $realtime - last_toggle > 1.1 * HalfPeriod)
                fail($sformatf("half-period of %0.1f ns", $realtime - last_toggle));
        end
        last_toggle = $realtime;
        if (arm_period) begin
            check_period = 1'b1;
            arm_period = 1'b0;
        end
    end

    always @(negedge rst_n) check_period = 1'b0;

    task automatic check_reset(input string where);
        #0.001;
        if ({phi, sel_a, sel_b, rch_a, rch_b, dis_a, dis_b, clk, ready, rst_n} !== 10'b1_10_11_10_00_0)
            fail($sformatf("%s: outputs %b are not the reset values", where,
                           {phi, sel_a, sel_b, rch_a, rch_b, dis_a, dis_b, clk, ready, rst_n}));
    endtask

    // Runs from release to ready and checks that exactly WakeEvents edges
    // were counted and that the first toggle comes from a real crossing.
    task automatic wake(input string where);
        realtime released;
        int limit;
        wait (rst_n === 1'b1);
        released = $realtime;
        events = 0;
        arm_period = 1'b1;
        #1;
        if (phi !== 1'b1) fail($sformatf("%s: toggle moved at release", where));
        wait (phi === 1'b0);
        if ($realtime - released < 0.9 * HalfPeriod)
            fail($sformatf("%s: first toggle %0.1f ns after release", where, $realtime - released));
        limit = 0;
        while (ready !== 1'b1 && limit < 40) begin
            @(posedge evt_seen or posedge ready);
            limit++;
        end
        #0.001;
        if (ready !== 1'b1) fail($sformatf("%s: ready never came", where));
        else if (events != 16) fail($sformatf("%s: ready after %0d events", where, events));
    endtask

    initial begin
        #0.5;
        checking_unknown = 1'b1;
        check_reset("power-down");

        // bias_good low holds reset
        en = 1'b1;
        #200;
        check_reset("en without bias_good");

        // cmp disagreeing with phi_d: evt is high but reset must hold
        force_low = 1'b1;
        bias_good = 1'b1;
        #300;
        if (evt_seen !== 1'b1) fail("evt not high with cmp forced low");
        check_reset("cmp low at enable");

        // first wake
        force_low = 1'b0;
        wake("first wake");
        repeat (6) @(phi);
        #137;

        // en low clears everything
        en = 1'b0;
        check_reset("en low while running");
        #500;
        check_reset("en low");

        // second wake, then bias_good low
        en = 1'b1;
        wake("second wake");
        repeat (3) @(phi);
        #71;
        bias_good = 1'b0;
        check_reset("bias_good low while running");
        #300;

        // release latch holds through cmp transitions
        bias_good = 1'b1;
        wait (rst_n === 1'b1);
        repeat (4) begin
            @(cmp);
            #0.001;
            if (rst_n !== 1'b1) fail("release lost on a cmp transition");
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100000;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
