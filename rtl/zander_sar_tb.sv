`timescale 1ns / 1ps

module zander_sar_tb;

    localparam int SETTLE = 32;
    localparam real PERIOD = 25.0;
    localparam real IREF_UA = 300.0;

    // The half-unit cell is half a step of I_AB within a segment, but the steps across the three
    // segment joins are larger, so there the decision point sits up to 0.4 % of Iq off the true
    // midpoint between two codes. The landing code may miss the nearest one by that much.
    localparam real TOLERANCE_UA = 1.5;

    // The decision reads the second synchroniser stage, which holds the level sampled two clocks
    // earlier, so CMP must be settled (SETTLE - 2) clocks after the code changed.
    localparam real LATEST_NS = (SETTLE - 2) * PERIOD - 2.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       level = 1'b0;
    logic       disturb = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       cal;
    logic       done;

    assign cmp = level ^ disturb;

    zander_sar #(.SETTLE(SETTLE)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // part and comparator under test
    real iq16 = 300.0;
    real exponent = 1.5;
    real delay_ns = 100.0;
    int  failures = 0;
    int  checks = 0;
    int  seed = 12345;
    bit [31:0] reached = '0;

    // dac: 44 fixed units plus bits 2 to 0, over a reference of 62.5 to 37.5 units set by bits 4 and 3
    function automatic real iab_ratio(input logic [4:0] code, input logic calibrating);
        real reference;
        case (code[4:3])
            2'b00:   reference = 62.5;
            2'b01:   reference = 52.75;
            2'b10:   reference = 44.5;
            default: reference = 37.5;
        endcase
        return (44.0 + code[2:0] + (calibrating ? 0.0 : 0.5)) / reference;
    endfunction

    // Iq goes as I_AB to a power above 1, because the floating pair's current is fixed
    function automatic real iq_ua(input logic [4:0] code, input logic calibrating);
        return iq16 * iab_ratio(code, calibrating) ** exponent;
    endfunction

    // replica against IREF, both scaled by N, so the comparator trips where Iq crosses 300 uA
    always @(trim or cal)
        level <= #(delay_ns) cal && (iq_ua(trim, cal) > IREF_UA);

    // code that a search must find: the highest whose Iq with CAL high stays at or below IREF
    function automatic logic [4:0] expected_code();
        logic [4:0] found = 5'd0;
        for (int code = 1; code < 32; code++)
            if (iq_ua(5'(code), 1'b1) <= IREF_UA)
                found = 5'(code);
        return found;
    endfunction

    function automatic real boundary_ua(input int code);
        return IREF_UA / iab_ratio(5'(code), 1'b1) ** exponent;
    endfunction

    function automatic real random_unit();
        seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
        return (seed % 100000) / 100000.0;
    endfunction

    // keeps comparator edges at least half a nanosecond away from the sampling edges
    function automatic real asynchronous(input real value);
        real phase = value - PERIOD * $floor(value / PERIOD);
        if (phase < 0.5 || phase > PERIOD - 0.5)
            return value + 1.3;
        return value;
    endfunction

    task automatic check(input logic good, input string name, input string message);
        checks++;
        if (good !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", name, message);
        end
    endtask

    // the comparator model is a transport delay, so a new delay waits for the old edges to land
    task automatic settle_comparator();
        #(delay_ns + 1.0);
    endtask

    task automatic pulse_start(input real width);
        start = 1'b1;
        #(width) start = 1'b0;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // bit phases of a search begun on the last edge; ends on the edge where done rises
    task automatic follow_search(input string name);
        logic [4:0] tested;
        logic [4:0] decided = 5'b00000;
        logic       keep;
        int         edges;

        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            tested = trim;
            check(tested === (decided | (5'b00001 << bit_index)), name,
                  $sformatf("bit %0d phase begins with trim %b, expected %b", bit_index, tested,
                            decided | (5'b00001 << bit_index)));
            check(cal === 1'b1 && done === 1'b0, name,
                  $sformatf("cal %b done %b in the bit %0d phase", cal, done, bit_index));

            edges = 0;
            do begin
                wait_edges(1);
                edges++;
            end while (trim === tested && cal === 1'b1 && edges < 2 * SETTLE);
            check(edges == SETTLE, name,
                  $sformatf("bit %0d held %0d clocks, expected %0d", bit_index, edges, SETTLE));

            keep = !(iq_ua(tested, 1'b1) > IREF_UA);
            decided = tested & ~(keep ? 5'b00000 : 5'b00001 << bit_index);
            check((trim & ~(5'b11111 >> (5 - bit_index))) === decided, name,
                  $sformatf("bit %0d decided trim %b, expected %b (Iq %.2f uA with CAL high)",
                            bit_index, trim, decided, iq_ua(tested, 1'b1)));
            if (bit_index > 0)
                check(cal === 1'b1 && done === 1'b0, name,
                      $sformatf("cal %b done %b after bit %0d", cal, done, bit_index));
        end
        check(cal === 1'b0 && done === 1'b1, name,
              $sformatf("cal %b done %b after bit 0, expected 0 1", cal, done));
    endtask

    // landing code, rounding and the held result
    task automatic check_result(input string name);
        logic [4:0] expected = expected_code();
        logic [4:0] found = trim;
        real        error = iq_ua(found, 1'b0) - IREF_UA;

        check(found === expected, name, $sformatf("code %0d, expected %0d", found, expected));
        if (!$isunknown(found))
            reached[found] = 1'b1;
        for (int code = 0; code < 32; code++)
            check($abs(error) <= $abs(iq_ua(5'(code), 1'b0) - IREF_UA) + TOLERANCE_UA, name,
                  $sformatf("code %0d gives %.2f uA, code %0d is nearer 300 uA with %.2f uA",
                            found, iq_ua(found, 1'b0), code, iq_ua(5'(code), 1'b0)));

        // trim held after done while CMP moves
        for (int cycle = 0; cycle < 8; cycle++) begin
            #(PERIOD * (0.3 + 0.5 * random_unit())) disturb = ~disturb;
            @(posedge clk);
            #1;
            check(trim === found && cal === 1'b0 && done === 1'b1, name,
                  $sformatf("after done trim %b cal %b done %b, expected %b 0 1", trim, cal, done, found));
        end
        disturb = 1'b0;
    endtask

    // start pulse off the clock edges
    task automatic search_begin(input real part_iq16, input real part_delay);
        settle_comparator();
        iq16 = part_iq16;
        delay_ns = asynchronous(part_delay);
        @(posedge clk);
        #(PERIOD * 0.37);
        fork
            pulse_start(3.6 * PERIOD);
        join_none
    endtask

    // one trim of a part
    task automatic search(input string name, input real part_iq16, input real part_delay);
        int edges;

        search_begin(part_iq16, part_delay);

        edges = 0;
        do begin
            wait_edges(1);
            edges++;
        end while (cal !== 1'b1 && edges < 10);
        check(edges == 3, name, $sformatf("cal rose %0d clocks after start, expected 3", edges));
        check(done === 1'b0, name, "done still high as cal rose");

        follow_search(name);
        check_result(name);
    endtask

    // a second start pulse during a search begins it again from 10000
    task automatic start_during_search(input string name, input real part_iq16);
        int edges;

        search_begin(part_iq16, 523.9);
        wait_edges(3 + 2 * SETTLE + 11);
        #(PERIOD * 0.52);
        check(cal === 1'b1 && trim[2] === 1'b1, name, $sformatf("not in the bit 2 phase, trim %b", trim));
        fork
            pulse_start(2.9 * PERIOD);
        join_none

        edges = 0;
        do begin
            wait_edges(1);
            edges++;
            check(cal === 1'b1 && done === 1'b0, name, $sformatf("cal %b done %b on the restart", cal, done));
        end while (trim !== 5'b10000 && edges < 10);
        check(edges == 3, name, $sformatf("search began again %0d clocks after start, expected 3", edges));

        follow_search(name);
        check_result(name);
    endtask

    // start already high when reset is released counts as a rising start
    task automatic start_through_reset(input string name, input real part_iq16);
        int edges;

        settle_comparator();
        iq16 = part_iq16;
        delay_ns = asynchronous(301.1);
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(PERIOD * 1.1) start = 1'b1;
        #(PERIOD * 2.2) rst_n = 1'b1;

        edges = 0;
        do begin
            wait_edges(1);
            edges++;
        end while (cal !== 1'b1 && edges < 12);
        check(edges == 5, name, $sformatf("cal rose %0d clocks after reset release, expected 5", edges));

        follow_search(name);
        start = 1'b0;
        check_result(name);
    endtask

    function automatic real sweep_delay(input int index);
        if (index % 3 == 0)
            return LATEST_NS;
        return 3.0 + (LATEST_NS - 3.0) * random_unit();
    endfunction

    task automatic reset_during_search(input string name, input int bit_index, input real part_iq16);
        settle_comparator();
        iq16 = part_iq16;
        delay_ns = asynchronous(LATEST_NS * random_unit() + 3.0);
        @(posedge clk);
        #(PERIOD * 0.61);
        fork
            pulse_start(3.2 * PERIOD);
        join_none
        wait_edges(3 + (4 - bit_index) * SETTLE + SETTLE / 2);
        #(PERIOD * 0.29);
        check(cal === 1'b1, name, $sformatf("no search under way at bit %0d", bit_index));

        rst_n = 1'b0;
        #0.5;
        check(trim === 5'b10000 && cal === 1'b0 && done === 1'b0, name,
              $sformatf("at reset trim %b cal %b done %b, expected 10000 0 0", trim, cal, done));

        // outputs stay reset while start and cmp move
        for (int cycle = 0; cycle < 4; cycle++) begin
            #(PERIOD * 0.45) start = ~start;
            disturb = ~disturb;
            wait_edges(1);
            check(trim === 5'b10000 && cal === 1'b0 && done === 1'b0, name,
                  $sformatf("in reset trim %b cal %b done %b", trim, cal, done));
        end
        start = 1'b0;
        disturb = 1'b0;
        #(PERIOD * 0.2) rst_n = 1'b1;

        repeat (6) begin
            wait_edges(1);
            check(trim === 5'b10000 && cal === 1'b0 && done === 1'b0, name,
                  $sformatf("after release trim %b cal %b done %b", trim, cal, done));
        end

        search({name, ", next part"}, 620.0 - part_iq16, sweep_delay(bit_index));
    endtask

    int    index;
    real   part;
    string name;

    initial begin
        #(PERIOD * 2.3) rst_n = 1'b1;
        wait_edges(4);
        check(trim === 5'b10000 && cal === 1'b0 && done === 1'b0, "reset",
              $sformatf("trim %b cal %b done %b, expected 10000 0 0", trim, cal, done));

        for (int power = 0; power < 3; power++) begin
            exponent = power == 0 ? 1.1 : (power == 1 ? 1.5 : 1.8);

            // every untrimmed Iq over the range and past both ends
            index = 0;
            for (part = 150.0; part <= 650.0; part += 1.0) begin
                name = $sformatf("sweep, exponent %.1f, Iq16 %.1f uA", exponent, part);
                search(name, part, sweep_delay(index));
                index++;
            end

            // each code boundary, exactly and just either side
            for (int code = 1; code < 32; code++) begin
                for (int side = -1; side <= 1; side++) begin
                    part = boundary_ua(code) * (1.0 + 1e-4 * side);
                    name = $sformatf("boundary of code %0d, exponent %.1f, Iq16 %.4f uA", code, exponent, part);
                    search(name, part, sweep_delay(index));
                    index++;
                end
            end
        end
        exponent = 1.5;

        // restart after done
        search("restart, first part", 260.0, 400.3);
        search("restart, second part", 420.0, LATEST_NS);
        search("restart, same part again", 420.0, 37.7);

        start_during_search("start during a search", 388.0);
        start_through_reset("start held high through reset", 244.0);

        // reset in each bit phase and after done
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            reset_during_search($sformatf("reset in the bit %0d phase", bit_index), bit_index,
                                200.0 + 60.0 * bit_index);
        search("reset after done, part", 333.0, 211.9);
        #(PERIOD * 0.4) rst_n = 1'b0;
        #0.5;
        check(trim === 5'b10000 && cal === 1'b0 && done === 1'b0, "reset after done",
              $sformatf("trim %b cal %b done %b, expected 10000 0 0", trim, cal, done));
        #(PERIOD * 1.7) rst_n = 1'b1;
        wait_edges(3);
        search("reset after done, next part", 277.0, LATEST_NS);

        check(&reached, "coverage", $sformatf("codes reached %b, expected all 32", reached));

        $display("checks passed %0d of %0d", checks - failures, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50ms;
        $display("FAIL watchdog: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
