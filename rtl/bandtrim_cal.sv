// Start-up trim search of the relaxation clock against a 1.5 MHz reference.
module bandtrim_cal #(
    parameter int THRESHOLD = 97  // counts of 12 reference periods at or above which the bit is cleared
) (
    input  logic       clk_ref,
    input  logic       clk_osc,
    input  logic       en,
    output logic [4:0] code,
    output logic       done
);

    localparam int GATE_PERIODS = 12;
    localparam int STEP_PERIODS = 13;
    localparam int STEPS = 5;

    // REFERENCE DOMAIN

    logic       enable_ref_meta, enable_ref;
    logic       alive_meta, alive_ref;
    logic       decision_meta, decision_ref, decision_ref_last;
    logic       running, gate, steps_done;
    logic [2:0] step;
    logic [3:0] period;
    logic [2:0] decisions_seen;
    logic       alive_osc, decision_osc;  // from the oscillator domain

    // EN synchroniser, reset release
    always_ff @(posedge clk_ref or negedge en)
        if (!en) {enable_ref, enable_ref_meta} <= 2'b00;
        else     {enable_ref, enable_ref_meta} <= {enable_ref_meta, 1'b1};

    // Synchronisers from the oscillator domain
    always_ff @(posedge clk_ref or negedge enable_ref)
        if (!enable_ref) begin
            {alive_ref, alive_meta} <= 2'b00;
            {decision_ref_last, decision_ref, decision_meta} <= 3'b000;
        end else begin
            {alive_ref, alive_meta} <= {alive_meta, alive_osc};
            {decision_ref_last, decision_ref, decision_meta} <= {decision_ref, decision_meta, decision_osc};
        end

    // Gate sequence
    always_ff @(posedge clk_ref or negedge enable_ref)
        if (!enable_ref) begin
            running    <= 1'b0;
            gate       <= 1'b0;
            steps_done <= 1'b0;
            step       <= '0;
            period     <= '0;
        end else if (!running) begin
            if (alive_ref && !steps_done) begin
                running <= 1'b1;
                gate    <= 1'b1;
                period  <= '0;
            end
        end else if (period == 4'(STEP_PERIODS - 1)) begin
            period <= '0;
            if (step == 3'(STEPS - 1)) begin
                running    <= 1'b0;
                steps_done <= 1'b1;
            end else begin
                step <= step + 1'b1;
                gate <= 1'b1;
            end
        end else begin
            period <= period + 1'b1;
            if (period == 4'(GATE_PERIODS - 1))
                gate <= 1'b0;
        end

    // Decision acknowledgements
    always_ff @(posedge clk_ref or negedge enable_ref)
        if (!enable_ref)
            decisions_seen <= '0;
        else if (decision_ref != decision_ref_last && decisions_seen != 3'(STEPS))
            decisions_seen <= decisions_seen + 1'b1;

    // done is the AND of three flops, of which only decision_ref moves when it rises. It then
    // follows the fifth acknowledgement without the extra reference period a registered flag costs.
    assign done = steps_done && decisions_seen[2] && decision_ref;

    // OSCILLATOR DOMAIN

    logic       clock_enable, clk_gated;
    logic       enable_osc_meta, enable_osc;
    logic       gate_meta, gate_osc, gate_osc_last;
    logic [7:0] count;
    logic [4:0] trial;
    logic       finished;

    // Clock gate, latch transparent while clk_osc is low
    assign clock_enable = !finished;

`ifdef OPENROAD_CLKGATE
    // The stock flow maps its OPENROAD_CLKGATE to the kit's integrated clock gate (dlclkp).
    OPENROAD_CLKGATE clock_gate (.CK(clk_osc), .E(clock_enable), .GCK(clk_gated));
`else
    logic clock_enable_latched;

    always_latch
        if (!clk_osc) clock_enable_latched = clock_enable;

    assign clk_gated = clk_osc && clock_enable_latched;
`endif

    // EN synchroniser, reset release and alive report
    always_ff @(posedge clk_gated or negedge en)
        if (!en) {enable_osc, enable_osc_meta} <= 2'b00;
        else     {enable_osc, enable_osc_meta} <= {enable_osc_meta, 1'b1};

    assign alive_osc = enable_osc;

    // Gate synchroniser
    always_ff @(posedge clk_gated or negedge enable_osc)
        if (!enable_osc) {gate_osc_last, gate_osc, gate_meta} <= 3'b000;
        else             {gate_osc_last, gate_osc, gate_meta} <= {gate_osc, gate_meta, gate};

    // Cycle count and successive approximation
    always_ff @(posedge clk_gated or negedge enable_osc)
        if (!enable_osc) begin
            count        <= '0;
            code         <= 5'b10000;
            trial        <= 5'b10000;
            finished     <= 1'b0;
            decision_osc <= 1'b0;
        end else if (gate_osc) begin
            if (count != 8'hff)
                count <= count + 1'b1;
        end else if (gate_osc_last && !finished) begin
            count        <= '0;
            code         <= (count >= 8'(THRESHOLD) ? code & ~trial : code) | (trial >> 1);
            trial        <= trial >> 1;
            finished     <= trial[0];
            decision_osc <= !decision_osc;
        end

endmodule
