// ----------------------------------------------------------------------
// decoder.sv           Compensation decoder for the threshold matrix
// ----------------------------------------------------------------------
module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  comp,
    output logic [23:0] sel,
    output logic [23:0] selb,
    output logic [2:0]  dac,
    output logic [1:0]  dout
);

    // Code 3 resets every DAC bit high, so that the three DAC bits come
    // from the same flip-flop output and switch alike.
    localparam logic [1:0] RESET_CODE = 2'd3;

    logic [1:0] code;
    logic [2:0] dac_next;
    logic [3:0] level_next;

    // ---- Bubble correction -------------------------------------------
    assign code = 2'(comp[0]) + 2'(comp[1]) + 2'(comp[2]);

    // ---- Thermometer and level decoding ------------------------------
    function automatic logic [2:0] thermometer(input logic [1:0] value);
        for (int i = 0; i < 3; i++)
            thermometer[i] = (value > 2'(i));
    endfunction

    function automatic logic [3:0] one_hot(input logic [1:0] value);
        one_hot = 4'b0001 << value;
    endfunction

    assign dac_next   = thermometer(code);
    assign level_next = one_hot(code);

    // ---- Registers ---------------------------------------------------
    // The flip-flops are kit cells, so that each line and its complement
    // come from the Q and QN of one flop. The kit flop resets Q low: a bit
    // that resets high is stored inverted and read from QN. With the reset
    // code 3 every DAC bit is such a bit, and its net is the flop's QN.
    // Codes 0 and 3 are the complement of the first DAC bit and the last
    // DAC bit, so only codes 1 and 2 need flops of their own.
    localparam logic [3:0] LEVEL_RESET = one_hot(RESET_CODE);
    localparam logic [4:0] RESET_STATE = {LEVEL_RESET[2:1], thermometer(RESET_CODE)};

    logic [4:0] state_next, state, state_n;

    assign state_next = {level_next[2:1], dac_next};

    for (genvar i = 0; i < 5; i++) begin : state_register
        logic q, qn;

        sg13g2_dfrbp_1 flop (
            .CLK     (clk),
            .RESET_B (rst_n),
            .D       (state_next[i] ^ RESET_STATE[i]),
            .Q       (q),
            .Q_N     (qn)
        );

        assign state[i]   = RESET_STATE[i] ? qn : q;
        assign state_n[i] = RESET_STATE[i] ? q  : qn;
    end

    logic [2:0] dac_bit, dac_bit_n;
    logic [2:1] level_bit, level_bit_n;

    assign {level_bit, dac_bit}     = state;
    assign {level_bit_n, dac_bit_n} = state_n;

    // ---- Line drivers ------------------------------------------------
    // A line and its complement go through the same buffer cell. The
    // buffers of codes 0 and 3 load DAC0 and DAC2, so DOUT1 is buffered
    // from DAC1 with the same cell and all three DAC nets carry one
    // buffer input.
    logic [3:0] line, line_n, select_line, select_line_n;

    assign line   = {dac_bit[2],   level_bit,   dac_bit_n[0]};
    assign line_n = {dac_bit_n[2], level_bit_n, dac_bit[0]};

    for (genvar c = 0; c < 4; c++) begin : line_driver
        sg13g2_buf_4 line_buffer            (.A(line[c]),   .X(select_line[c]));
        sg13g2_buf_4 line_complement_buffer (.A(line_n[c]), .X(select_line_n[c]));
    end

    // ---- Selects -----------------------------------------------------
    // Comparator k reads tap 2k + code, so its four live selects start
    // at 8k + 2k. The other twelve are held off.
    always_comb begin
        sel  = '0;
        selb = '1;
        for (int k = 0; k < 3; k++) begin
            sel[8 * k + 2 * k +: 4]  = select_line;
            selb[8 * k + 2 * k +: 4] = select_line_n;
        end
    end

    // ---- Outputs -----------------------------------------------------
    // DOUT counts thermometer bits: its MSB is the middle bit, and its
    // LSB is set by a lone first bit or by the last bit. The LSB reads
    // the flops' other outputs, not the DAC nets.
    assign dac = dac_bit;

    sg13g2_buf_4 dout_driver (.A(dac_bit[1]), .X(dout[1]));

    assign dout[0] = ~((dac_bit_n[0] | dout[1]) & dac_bit_n[2]);

endmodule
