// ------------------------------------------------------------------------------
// sinc3_decimator.sv
// Third-order sinc decimator by 32 for the bitstream
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module sinc3_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               din,
    output logic signed [15:0] dout,
    output logic               dvalid
);

    // The DC gain is 32^3 = 32768, so a full-scale input needs 17 bits at the
    // last comb. The integrators wrap modulo 2^17, which the combs undo.
    localparam int WIDTH = 17;

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic        [4:0]       phase;

    assign sample = din ? WIDTH'(1) : -WIDTH'(1);

    // ---------------------------------------------------------------- integrators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // ---------------------------------------------------------------- combs
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= '0;
            dvalid <= 1'b0;
        end else begin
            phase  <= phase + 5'd1;
            dvalid <= (phase == 5'd31);
            if (phase == 5'd31) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;

                // Only +32768 lies outside 16 bits
                dout <= (comb3 > 17'sd32767) ? 16'sh7fff : comb3[15:0];
            end
        end
    end

endmodule
