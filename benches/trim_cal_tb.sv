// Calibration logic testbench
`timescale 1ns/1ps

module hysteretic_comparator #(
    parameter int DELAY_NS = 30
) (
    input  logic       cal,
    input  logic [4:0] trim,
    input  int         offset_uv,
    input  int         step_uv,
    input  int         hysteresis_uv,
    input  int         sense_uv,
    output logic       cmp
);

    logic state;

    // Trip on the threshold, hold inside the hysteresis
    always @* begin : decide
        int threshold_uv;
        int overdrive_uv;

        if ((^{cal, trim}) === 1'bx) begin
            state = 1'bx;
        end else begin
            threshold_uv = offset_uv + (2 * int'(trim) - 31) * step_uv / 2;
            overdrive_uv = threshold_uv - (cal ? 0 : sense_uv);
            if (overdrive_uv > hysteresis_uv / 2)       state = 1'b1;
            else if (overdrive_uv < -hysteresis_uv / 2) state = 1'b0;
        end
    end

    // Delay the output
    always @(state) cmp <= #(DELAY_NS) state;

endmodule

module trim_cal_tb;

    localparam int PERIOD_NS     = 500;
    localparam int MAX_EDGES     = 13;
    localparam int TIMEOUT_EDGES = 20;
    localparam int REPORT_LIMIT  = 20;
    localparam int RESET_CODE    = 16;

    // Sense beyond the trim range, so the comparator starts in a known state
    localparam int SENSE_UV = 200_000;

    logic       clk   = 1'b0;
    logic       pgood = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       cal;
    logic       done;

    int offset_uv     = 0;
    int step_uv       = 4000;
    int hysteresis_uv = 2000;
    int sense_uv      = SENSE_UV;

    int    failures        = 0;
    int    unknown_outputs = 0;
    int    latest_done     = 0;
    string case_text       = "power-up";

    trim_cal dut (
        .clk   (clk),
        .pgood (pgood),
        .cmp   (cmp),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    hysteretic_comparator #(.DELAY_NS(30)) comparator (
        .cal           (cal),
        .trim          (trim),
        .offset_uv     (offset_uv),
        .step_uv       (step_uv),
        .hysteresis_uv (hysteresis_uv),
        .sense_uv      (sense_uv),
        .cmp           (cmp)
    );

    // 2 MHz clock
    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic string mv(int uv);
        return $sformatf("%.1f", uv / 1000.0);
    endfunction

    function automatic string level(bit high);
        return high ? "high" : "low";
    endfunction

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0d ns, %s: %s", $time, case_text, message);
        else if (failures == REPORT_LIMIT + 1)
            $display("further failures are counted but not printed");
    endfunction

    function automatic void check_reset_values(string when);
        if (trim !== RESET_CODE || cal !== 1'b0 || done !== 1'b0)
            fail($sformatf("trim %b cal %b done %b %s", trim, cal, done, when));
    endfunction

    // Count unknown outputs just after every clock edge
    // Icarus 13 flags every concatenation in $isunknown, so the reduction XOR is used.
    always @(clk) begin
        #1;
        if ((^{trim, cal, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("UNKNOWN at %0d ns, %s: trim %b cal %b done %b", $time, case_text, trim, cal, done);
        end
    end

    // Check reset values while pgood is low
    always @(clk) begin
        #1;
        if (pgood === 1'b0) check_reset_values("at a clock edge with pgood low");
    end

    always @(negedge pgood) begin
        #1;
        if (pgood === 1'b0) check_reset_values("1 ns after pgood fell");
    end

    // Reset the logic and settle the comparator in its starting state
    task automatic prepare(int offset, int step, int hysteresis, bit start_high);
        pgood         = 1'b0;
        offset_uv     = offset;
        step_uv       = step;
        hysteresis_uv = hysteresis;
        sense_uv      = start_high ? -SENSE_UV : SENSE_UV;
        case_text     = $sformatf("offset %s mV, step %s mV, hysteresis %s mV, comparator starting %s",
                                  mv(offset), mv(step), mv(hysteresis), level(start_high));
        repeat (2) @(posedge clk);
    endtask

    // Raise pgood a given time after a rising edge
    task automatic raise_pgood(int phase_ns);
        @(posedge clk);
        if (phase_ns > 0) #(phase_ns);
        pgood = 1'b1;
    endtask

    // Wait for done and judge the final code
    task automatic finish_search(output int residual_uv);
        int edges;
        int threshold;
        logic [4:0] code;

        residual_uv = 0;
        edges = 0;
        while (done !== 1'b1 && edges < TIMEOUT_EDGES) begin
            @(posedge clk);
            edges++;
            #1;
        end

        if (done !== 1'b1) begin
            fail($sformatf("no done within %0d rising edges", TIMEOUT_EDGES));
            return;
        end
        if (edges > latest_done) latest_done = edges;
        if (edges > MAX_EDGES)
            fail($sformatf("done at rising edge %0d after pgood", edges));
        if (cal !== 1'b0) fail($sformatf("cal %b with done high", cal));
        if ($isunknown(trim)) begin
            fail($sformatf("final trim %b", trim));
            return;
        end

        threshold   = offset_uv + (2 * int'(trim) - 31) * step_uv / 2;
        residual_uv = (threshold < 0 ? -threshold : threshold) + hysteresis_uv / 2;
        if (residual_uv > step_uv + hysteresis_uv)
            fail($sformatf("code %0d ends %s mV from the reference, limit %s mV",
                           trim, mv(residual_uv), mv(step_uv + hysteresis_uv)));

        // Hold the result
        code = trim;
        repeat (2) begin
            @(posedge clk);
            #1;
            if (trim !== code || done !== 1'b1 || cal !== 1'b0)
                fail($sformatf("trim %b cal %b done %b after done, code %0d expected", trim, cal, done, code));
        end
    endtask

    task automatic search(int offset, int step, int hysteresis, bit start_high, int phase_ns,
                          output int residual_uv);
        prepare(offset, step, hysteresis, start_high);
        case_text = $sformatf("%s, pgood %0d ns after an edge", case_text, phase_ns);
        raise_pgood(phase_ns);
        finish_search(residual_uv);
    endtask

    // Drop pgood for dip_ns, dip_phase_ns after the given rising edge
    task automatic dip_search(int offset, bit start_high, int dip_edges, int dip_phase_ns, int dip_ns,
                              output int residual_uv);
        prepare(offset, 4000, 4000, start_high);
        case_text = $sformatf("%s, pgood dip of %0d ns from %0d ns after rising edge %0d of the search",
                              case_text, dip_ns, dip_phase_ns, dip_edges);
        raise_pgood(10);
        repeat (dip_edges) @(posedge clk);
        #(dip_phase_ns) pgood = 1'b0;
        #(dip_ns) pgood = 1'b1;
        finish_search(residual_uv);
    endtask

    int steps[2]        = '{4000, 4800};
    int hysteresis[2]   = '{2000, 4000};
    int offsets[5]      = '{-41300, -2700, 0, 13100, 58900};
    int dip_offsets[2]  = '{-23500, 17700};
    int dip_phases[3]   = '{10, 250, 490};
    int dip_lengths[2]  = '{30, 1000};

    initial begin
        int residual;
        int worst;
        int count;
        int failures_before;

        // Offset sweep with hysteresis
        foreach (steps[s]) foreach (hysteresis[h]) for (int start = 1; start >= 0; start--) begin
            worst = 0;
            count = 0;
            failures_before = failures;
            for (int offset = -60000; offset <= 60000; offset += 100) begin
                search(offset, steps[s], hysteresis[h], start[0], 10, residual);
                if (residual > worst) worst = residual;
                count++;
            end
            $display("offset sweep, step %s mV, hysteresis %s mV, comparator starting %s: %0d searches, worst residual %s mV against %s mV, %0d failed",
                     mv(steps[s]), mv(hysteresis[h]), level(start[0]), count, mv(worst),
                     mv(steps[s] + hysteresis[h]), failures - failures_before);
        end

        // Phase of pgood against the clock
        latest_done = 0;
        count = 0;
        failures_before = failures;
        for (int phase = 0; phase < PERIOD_NS; phase += 10)
            foreach (hysteresis[h]) foreach (offsets[o]) for (int start = 1; start >= 0; start--) begin
                search(offsets[o], 4000, hysteresis[h], start[0], phase, residual);
                count++;
            end
        $display("pgood phase sweep, 0 to %0d ns in 10 ns: %0d searches, latest done at rising edge %0d, %0d failed",
                 PERIOD_NS - 10, count, latest_done, failures - failures_before);

        // Dips of pgood during and after a search
        latest_done = 0;
        count = 0;
        failures_before = failures;
        for (int edge_index = 1; edge_index <= MAX_EDGES; edge_index++)
            foreach (dip_phases[p]) foreach (dip_lengths[l]) foreach (dip_offsets[o])
                for (int start = 1; start >= 0; start--) begin
                    dip_search(dip_offsets[o], start[0], edge_index, dip_phases[p], dip_lengths[l], residual);
                    count++;
                end
        $display("pgood dips after rising edges 1 to %0d: %0d searches, latest done at rising edge %0d after the dip, %0d failed",
                 MAX_EDGES, count, latest_done, failures - failures_before);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
