`timescale 1ns / 1ps

module zander_sar_reset_tb;

    localparam real PERIOD = 25.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic [6:0] unknown = '0;
    bit         clock_on = 1'b0;

    zander_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    always #(PERIOD / 2)
        if (clock_on)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    task automatic sample(input string when);
        logic [6:0] outputs = {trim, cal, done};
        string      name;
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                if (i >= 2)
                    name = $sformatf("trim[%0d]", i - 2);
                else
                    name = i == 1 ? "cal" : "done";
                $display("unknown %s = %b %s", name, outputs[i], when);
            end
    endtask

    initial begin
        // unknown inputs, then a running clock with start and cmp unknown or toggling
        #40;
        clock_on = 1'b1;
        repeat (4) begin
            #(PERIOD * 0.7) start = 1'bx;
            cmp = ~cmp;
        end
        repeat (4) begin
            #(PERIOD * 0.9) start = (start === 1'b1) ? 1'b0 : 1'b1;
            cmp = (cmp === 1'b1) ? 1'bz : 1'b1;
        end

        // reset asserted with the clock stopped
        clock_on = 1'b0;
        start = 1'bx;
        cmp = 1'bx;
        #3.3 rst_n = 1'b0;
        #0.5 sample("with reset asserted and the clock stopped");

        // clock running under reset, inputs still unknown or toggling
        clock_on = 1'b1;
        repeat (6) begin
            #(PERIOD * 0.83) start = (start === 1'b1) ? 1'bx : 1'b1;
            cmp = (cmp === 1'b0) ? 1'bx : 1'b0;
            sample("during reset with the clock running");
        end

        // inputs known, reset released between clock edges
        start = 1'b0;
        cmp = 1'b0;
        #(PERIOD * 1.4) rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #(PERIOD * 0.3) cmp = ~cmp;
            sample("after reset release");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
