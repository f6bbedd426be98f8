// ----------------------------------------------------------------------
// decoder_tb.sv        Self-checking testbench of the decoder
// ----------------------------------------------------------------------
`timescale 1ns/10ps

module decoder_tb;

    localparam int RANDOM_CYCLES = 4000;
    localparam int SEED          = 20261;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  comp = 3'b000;
    logic [23:0] sel, selb;
    logic [2:0]  dac;
    logic [1:0]  dout;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    decoder dut (.clk, .rst_n, .comp, .sel, .selb, .dac, .dout);

    always #5 clk = ~clk;

    // ---- Reference model ---------------------------------------------
    // The model code is the number of comparators that are high, whatever
    // their order, and code 3 while reset is held.
    logic [1:0] model_code = 2'd3;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            model_code <= 2'd3;
        else
            model_code <= 2'($countones(comp));

    function automatic logic [23:0] model_sel(input logic [1:0] code);
        model_sel = '0;
        for (int k = 0; k < 3; k++)
            model_sel[10 * k + int'(code)] = 1'b1;
    endfunction

    function automatic logic [2:0] model_dac(input logic [1:0] code);
        for (int i = 0; i < 3; i++)
            model_dac[i] = int'(code) > i;
    endfunction

    // ---- Checks ------------------------------------------------------
    task automatic check_unknown();
        logic [52:0] outputs;
        outputs = {sel, selb, dac, dout};
        for (int i = 0; i < 53; i++)
            if ($isunknown(outputs[i]))
                unknown_outputs++;
    endtask

    task automatic check_outputs();
        checks++;
        check_unknown();
        if (sel !== model_sel(model_code) || selb !== ~model_sel(model_code) ||
            dac !== model_dac(model_code) || dout !== model_code) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ns: comp %b code %0d sel %h selb %h dac %b dout %0d",
                         $time, comp, model_code, sel, selb, dac, dout);
        end
    endtask

    // Inputs change and outputs are checked on the falling edge, half a
    // period away from the registers.
    task automatic apply(input logic [2:0] pattern);
        @(negedge clk);
        check_outputs();
        comp = pattern;
    endtask

    // ---- Stimulus ----------------------------------------------------
    initial begin
        int seed;
        seed = SEED;

        // reset held over several edges
        repeat (4) begin
            @(negedge clk);
            comp = 3'($urandom(seed));
            check_outputs();
        end
        @(negedge clk);
        rst_n = 1'b1;

        // every comparator pattern, bubbles included
        for (int pattern = 0; pattern < 8; pattern++)
            apply(3'(pattern));

        // random sequence with fixed seed
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++)
            apply(3'($urandom(seed)));

        // reset asserted again mid-run
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1 check_outputs();
        repeat (2) apply(3'b000);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) apply(3'b001);
        @(negedge clk);
        check_outputs();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
