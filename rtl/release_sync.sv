//==============================================================================
// release_sync.sv: always-on clock stop, power-down release and clock gate
//==============================================================================

// Kit cells throughout. A behavioural flip-flop resets only on an edge of pd,
// and no clock edge arrives in power-down to stand in for a missed one.
module release_sync (
    input  logic clk,
    input  logic pd,
    output logic released,
    output logic core_clock
);

    wire  pin_clock;
    wire  reset_n;
    wire  first_stage;
    wire  gate_enable;

    // Clock stop at the pin
    // An OR, not an AND: pin_clock is held high in power-down and every rising
    // edge is one of clk, so the release keeps its latency. pd falling just
    // before a rising edge leaves a short low pulse, which only the first
    // stage may take as a metastable edge.
    sg13g2_or2_1 clock_stop (
        .X (pin_clock),
        .A (pd),
        .B (clk)
    );

    sg13g2_inv_1 reset_inverter (
        .Y (reset_n),
        .A (pd)
    );

    // Release synchronizer
    sg13g2_dfrbpq_1 release_first (
        .Q       (first_stage),
        .CLK     (pin_clock),
        .D       (1'b1),
        .RESET_B (reset_n)
    );

    sg13g2_dfrbpq_1 release_second (
        .Q       (released),
        .CLK     (pin_clock),
        .D       (first_stage),
        .RESET_B (reset_n)
    );

    sg13g2_dfrbpq_1 gate_stage (
        .Q       (gate_enable),
        .CLK     (pin_clock),
        .D       (released),
        .RESET_B (reset_n)
    );

    // Kit clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK (core_clock),
        .CLK  (pin_clock),
        .GATE (gate_enable)
    );

endmodule
