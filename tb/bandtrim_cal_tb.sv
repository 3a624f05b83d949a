// Self-checking testbench of the trim logic around a behavioural oscillator.
`timescale 1ns / 1ps

module bandtrim_cal_tb;

    localparam real REFERENCE_HALF_NS = 1000.0 / 3.0;  // 1.5 MHz
    localparam real TARGET_MHZ = 12.0;
    localparam real MID_MHZ = 12.2;
    localparam real START_NS = 2000.0;  // analog start-up after EN
    localparam real GATE_NS = 8000.0;
    localparam int  THRESHOLD = 97;
    localparam real BUDGET_NS = 48_200.0;  // EN to done, row 50 us
    localparam real LATE_BUDGET_NS = BUDGET_NS - START_NS;

    logic       clk_ref = 1'b0;
    logic       clk_osc = 1'b0;
    logic       en;
    logic [4:0] code;
    logic       done;

`ifdef NETLIST
    bandtrim_cal dut (.*);  // routed netlist, default threshold
`else
    bandtrim_cal #(.THRESHOLD(THRESHOLD)) dut (.*);
`endif

    // OSCILLATOR MODEL

    real corner = 1.0;
    bit  reference_on = 1'b1;
    bit  oscillator_on = 1'b0;

    function automatic real frequency_mhz(input logic [4:0] value);
        return MID_MHZ * corner * (0.74 + 0.0165 * value);
    endfunction

    always
        if (reference_on) #(REFERENCE_HALF_NS) clk_ref = !clk_ref;
        else begin
            clk_ref = 1'b0;
            wait (reference_on);
        end

    // An unknown code runs the model at mid code, so the unknown shows in the checks rather than as a stall.
    always
        if (oscillator_on) #(500.0 / frequency_mhz(unknown({1'b0, code}) ? 5'd16 : code)) clk_osc = !clk_osc;
        else begin
            clk_osc = 1'b0;
            wait (oscillator_on);
        end

    // MONITORS

    int    failures = 0;
    string case_name = "reset";
    bit    reset_seen = 1'b0;
    int    unknown_events = 0;
    int    gated_edges_after_done = 0;
    realtime done_time = 0;

    // Icarus 13 reports a concatenation as unknown in $isunknown, so the reduction XOR is used
    function automatic bit unknown(input logic [5:0] value);
        return (^value) === 1'bx;
    endfunction

    always @(code or done or posedge clk_ref)
        if (reset_seen && unknown({done, code})) unknown_events++;

    always @(posedge dut.clk_gated)
        if (done === 1'b1) gated_edges_after_done++;

    always @(posedge done) done_time = $realtime;

    task automatic check(input bit ok, input string what);
        if (ok) $display("pass  %-16s %s", case_name, what);
        else begin
            failures++;
            $display("FAIL  %-16s %s", case_name, what);
        end
    endtask

    // Search result predicted from the model. A gate holds N or N + 1 cycles (N = floor(f T)), so a
    // step whose two counts fall on both sides of the threshold makes the prediction uncertain.
    task automatic predict_code(output int value, output bit certain);
        int count;
        value = 16;
        certain = 1'b1;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            count = int'($floor(frequency_mhz(value) * GATE_NS / 1000.0));
            if (count < THRESHOLD && count + 1 >= THRESHOLD) certain = 1'b0;
            if (count >= THRESHOLD) value -= 1 << bit_index;
            if (bit_index > 0) value += 1 << (bit_index - 1);
        end
    endtask

    // CASE STEPS

    task automatic disable_clock(input realtime hold_ns);
        en = 1'b0;
        oscillator_on = 1'b0;
        #(hold_ns);
    endtask

    task automatic enable_clock(input realtime oscillator_delay_ns, output realtime enable_time);
        en = 1'b1;
        enable_time = $realtime;
        done_time = 0;
        gated_edges_after_done = 0;
        fork
            begin
                #(oscillator_delay_ns);
                if (en) oscillator_on = 1'b1;
            end
        join_none
    endtask

    task automatic wait_for_done(input realtime limit_ns);
        for (int step = 0; step < int'(limit_ns / 100.0) && done !== 1'b1; step++) #100;
    endtask

    task automatic check_trim(input realtime start_time, input string start_name, input realtime budget_ns,
                              input int lowest, input int highest);
        real error_pct;
        int  ideal;
        bit  certain;

        check(done === 1'b1, "done rises");
        check(done === 1'b1 && done_time - start_time <= budget_ns,
              $sformatf("done %.2f us after %s (budget %.1f)", (done_time - start_time) / 1000.0, start_name,
                        budget_ns / 1000.0));
        check(done_time - start_time >= 5 * 13 * 2 * REFERENCE_HALF_NS - 2 * REFERENCE_HALF_NS,
              "done not before five steps");
        error_pct = 100.0 * (frequency_mhz(code) / TARGET_MHZ - 1.0);
        check(error_pct <= 3.0 && error_pct >= -3.0,
              $sformatf("code %0d gives %.3f MHz, error %.2f %%", code, frequency_mhz(code), error_pct));
        predict_code(ideal, certain);
        if (certain) check(int'(code) == ideal, $sformatf("code %0d as predicted", code));
        else check(int'(code) >= ideal - 1 && int'(code) <= ideal + 1,
                   $sformatf("code %0d within one step of %0d", code, ideal));
        check(int'(code) >= lowest && int'(code) <= highest, $sformatf("code %0d in %0d..%0d", code, lowest, highest));

        #5000;
        check(done === 1'b1 && gated_edges_after_done == 0, "oscillator-domain clock stopped after done");
    endtask

    task automatic run_trim(input string name, input real factor, input realtime oscillator_delay_ns,
                            input int lowest, input int highest);
        realtime enable_time;

        case_name = name;
        corner = factor;
        disable_clock(3000);
        check(code === 5'd16 && done === 1'b0, "EN low gives code 16, done low");
        enable_clock(oscillator_delay_ns, enable_time);
        wait_for_done(oscillator_delay_ns + 60_000);
        if (oscillator_delay_ns > START_NS)
            check_trim(enable_time + oscillator_delay_ns, "oscillator start", LATE_BUDGET_NS, lowest, highest);
        else check_trim(enable_time, "EN", BUDGET_NS, lowest, highest);
    endtask

    // CASES

    initial begin
        realtime enable_time;

        // Reset
        en = 1'bx;
        #1 en = 1'b0;
        reset_seen = 1'b1;
        #100;
        check(!unknown({done, code}), "outputs known after reset");
        check(code === 5'd16 && done === 1'b0, "reset gives code 16, done low");

        run_trim("nominal", 1.01, START_NS, 12, 20);
        run_trim("fast", 1.325, START_NS, 0, 3);
        run_trim("slow", 0.795, START_NS, 28, 31);
        run_trim("late oscillator", 1.045, 10_000.0, 9, 15);
        run_trim("recalibration", 0.905, START_NS, 16, 26);

        // Absent oscillator
        case_name = "no oscillator";
        corner = 1.0;
        disable_clock(3000);
        enable_clock(1.0e9, enable_time);
        #60_000;
        check(done === 1'b0 && code === 5'd16, "code 16, done low");

        // Oscillator far too fast, whose count saturates rather than wraps
        case_name = "saturated count";
        corner = 3.0;
        disable_clock(3000);
        enable_clock(START_NS, enable_time);
        wait_for_done(START_NS + 60_000);
        check(done === 1'b1 && code === 5'd0, $sformatf("code %0d, lowest frequency", code));

        // Oscillator stopping mid-search
        case_name = "oscillator stops";
        corner = 1.0;
        disable_clock(3000);
        enable_clock(START_NS, enable_time);
        #20_000;
        oscillator_on = 1'b0;
        #60_000;
        check(done === 1'b0, "done low without five decisions");

        // Absent reference
        case_name = "no reference";
        disable_clock(3000);
        reference_on = 1'b0;
        enable_clock(START_NS, enable_time);
        #60_000;
        check(done === 1'b0 && code === 5'd16, "code 16, done low");
        check(oscillator_on && dut.alive_osc === 1'b1, "oscillator domain out of reset");
        reference_on = 1'b1;

        // EN dropped mid-search
        case_name = "EN dropped";
        corner = 1.145;
        disable_clock(3000);
        enable_clock(START_NS, enable_time);
        #20_000;
        check(done === 1'b0 && code !== 5'd16, "search under way");
        en = 1'b0;
        #20;
        check(code === 5'd16 && done === 1'b0, "EN low returns code 16 at once");
        oscillator_on = 1'b0;
        #1000;
        enable_clock(START_NS, enable_time);
        wait_for_done(START_NS + 60_000);
        check_trim(enable_time, "EN", BUDGET_NS, 0, 31);

        case_name = "all";
        check(unknown_events == 0, $sformatf("%0d unknown outputs after reset", unknown_events));
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
