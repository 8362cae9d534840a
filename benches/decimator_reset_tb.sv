// ------------------------------------------------------------------------------
// decimator_reset_tb.sv
// Unknown outputs of the decimator around reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module decimator_reset_tb;

    localparam real PERIOD = 3906.25;       // ns, 256 kHz
    localparam int  HELD   = 8;             // clocks with reset asserted
    localparam int  LENGTH = 40 * 32;       // clocks after release

    logic               clk = 1'b0;
    logic               rst_n;
    logic               din;
    logic signed [15:0] dout;
    logic               dvalid;
    int                 unknown = 0;
    int                 samples = 0;
    int                 seed = 7211;

    sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .dvalid(dvalid));

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- output check
    // Every bit is compared with === so that X and Z both count
    task automatic check_outputs();
        logic [16:0] outputs;
        outputs = {dvalid, dout};
        samples++;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown++;
                $display("%.1f ns: output bit %0d is %b", $realtime, i, outputs[i]);
            end
    endtask

    // ---------------------------------------------------------------- sequence
    // din is left unknown while reset is held, so that no unknown input may reach
    // an output through the reset. In the chip DOUT is 1 while EN is low, because
    // the comparator's latch is preset.
    initial begin
        rst_n = 1'b0;
        din   = 1'bx;

        @(posedge clk);
        repeat (HELD) begin
            @(negedge clk);
            check_outputs();
        end

        #(PERIOD / 8);
        check_outputs();
        rst_n = 1'b1;
        din   = 1'b0;
        #1;
        check_outputs();

        repeat (LENGTH) begin
            @(posedge clk);
            #1;
            check_outputs();
            @(negedge clk);
            check_outputs();
            din = $random(seed);
        end

        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
