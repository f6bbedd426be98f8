// ----------------------------------------------------------------------
// decoder.sv           Compensation decoder for the threshold matrix
// ----------------------------------------------------------------------
module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  comp,
    output logic [23:0] sel,
    output logic [2:0]  dac,
    output logic [1:0]  dout
);

    // Code 3 resets every DAC bit high, so that the three DAC bits come
    // from the same flip-flop output and switch alike.
    localparam logic [1:0] RESET_CODE = 2'd3;

    logic [1:0] code;
    logic [2:0] dac_next;
    logic [3:0] level_next;

    // The DAC bits and the one-hot level are separate registers. Merged,
    // a DAC bit would also drive three matrix cells, and its slower edge
    // would set that unit's timing apart from the others.
    (* keep *) logic [2:0] dac_q;
    (* keep *) logic [3:0] level_q;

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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_q   <= thermometer(RESET_CODE);
            level_q <= one_hot(RESET_CODE);
        end else begin
            dac_q   <= dac_next;
            level_q <= level_next;
        end
    end

    // ---- Selects -----------------------------------------------------
    // Comparator k reads tap 2k + code, so its four live selects start
    // at 8k + 2k.
    always_comb begin
        sel = '0;
        for (int k = 0; k < 3; k++)
            sel[8 * k + 2 * k +: 4] = level_q;
    end

    // ---- Outputs -----------------------------------------------------
    assign dac  = dac_q;
    assign dout = 2'(dac_q[0]) + 2'(dac_q[1]) + 2'(dac_q[2]);

endmodule
