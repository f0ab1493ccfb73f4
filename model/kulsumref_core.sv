`timescale 1ns/1ps

module kulsumref_core (
    input  real        vdd,
    input  real        temperature,
    input  logic       pd,
    input  logic [3:0] sel_coarse,
    input  logic [3:0] sel_coarse_n,
    input  logic [7:0] sel_fine,
    input  logic [7:0] sel_fine_n,
    output real        vref
);

    // fitted coefficients and the ladder as built, from model/fit.tcl
    `include "kulsumref_fit.svh"

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real STEP_NS = 20.0;

    logic powered = 1'b0;
    logic running = 1'b0;
    real running_at_ns = 0.0;
    real delay_s = 0.0;
    real tau_s = 1.0;
    int tap;
    real settled;

    // rppd unit, both resistors and the ladder track it
    function automatic real unit_ohm(input real dt);
        return RU_OHM * (1.0 + RU_TC1 * dt + RU_TC2 * dt * dt);
    endfunction

    // widlar: I_P = n VT ln(N) / R1
    function automatic real ptat_current(input real celsius);
        real dt, vt, slope;
        dt = celsius - T0_C;
        vt = BOLTZMANN * (celsius + 273.15) / CHARGE;
        slope = SLOPE_N0 + SLOPE_N1 * dt + SLOPE_N2 * dt * dt;
        return slope * vt * $ln(WIDLAR_N) / (R1_UNITS * unit_ohm(dt));
    endfunction

    // M5's gate-source voltage, linear with a curvature term
    function automatic real vgs5(input real celsius);
        real dt;
        dt = celsius - T0_C;
        return VGS5_V0 + VGS5_S1 * dt + VGS5_S2 * dt * dt;
    endfunction

    // floor sink's share of I_P
    function automatic real sink_share(input real celsius);
        real dt;
        dt = celsius - T0_C;
        return SINK_F0 + SINK_F1 * dt + SINK_F2 * dt * dt;
    endfunction

    // I_N = Vgs5 / R2, plus the floor sink
    function automatic real ntat_current(input real celsius);
        return R2_SCALE * vgs5(celsius) / (R2_UNITS * unit_ohm(celsius - T0_C))
            + sink_share(celsius) * ptat_current(celsius);
    endfunction

    // V(k) = (a I_P + b I_N) RU tap(k), the buffer's offset and the line term
    function automatic real output_voltage(input real supply, input real celsius, input int code);
        real dt, current;
        dt = celsius - T0_C;
        current = A_COPY * ptat_current(celsius) + B_COPY * ntat_current(celsius);
        return current * unit_ohm(dt) * tap_units(code) + OFFSET_V0 + OFFSET_S1 * dt
            + LINE_V_PER_V * (supply - VDD_FIT);
    endfunction

    // each switch is a transmission gate, so a tap is selected only where both of its gates close;
    // anything but one coarse and one fine switch selects none
    function automatic int selected_tap(input logic [3:0] coarse, input logic [3:0] coarse_n,
                                        input logic [7:0] fine, input logic [7:0] fine_n);
        int group, position;
        group = -1;
        position = -1;
        if ((^{coarse, coarse_n, fine, fine_n}) === 1'bx || coarse_n !== ~coarse || fine_n !== ~fine)
            return -1;
        if ($countones(coarse) != 1 || $countones(fine) != 1)
            return -1;
        for (int i = 0; i < 4; i++)
            if (coarse[i]) group = i;
        for (int i = 0; i < 8; i++)
            if (fine[i]) position = i;
        return 8 * group + position;
    endfunction

    // first-order rise after the delay
    function automatic real started(input real target);
        real since_s;
        since_s = ($realtime - running_at_ns) * 1e-9 - delay_s;
        if (!running || since_s <= 0.0)
            return 0.0;
        return target * (1.0 - $exp(-since_s / tau_s));
    endfunction

    task automatic start(input real delay, input real tau);
        running = 1'b1;
        running_at_ns = $realtime;
        delay_s = delay;
        tau_s = tau;
    endtask

    task automatic update();
        tap = selected_tap(sel_coarse, sel_coarse_n, sel_fine, sel_fine_n);
        settled = (tap < 0) ? 0.0 : output_voltage(vdd, temperature, tap);
        vref = started(settled);
    endtask

    // supply detector and power-down
    // the supply coming up with pd low starts the core with the start-up timing, and pd falling
    // with the supply up with the release timing. an unknown pd counts as power-down, so that a
    // floating pin reads 0 V rather than a plausible output.
    always @(vdd or pd) begin
        if (vdd < VDD_ON) begin
            powered = 1'b0;
            running = 1'b0;
        end else if (!powered) begin
            powered = 1'b1;
            if (pd === 1'b0)
                start(STARTUP_DELAY_S, STARTUP_TAU_S);
        end else if (pd !== 1'b0) begin
            running = 1'b0;
        end else if (!running) begin
            start(RELEASE_DELAY_S, RELEASE_TAU_S);
        end
        update();
    end

    always @(temperature or sel_coarse or sel_coarse_n or sel_fine or sel_fine_n) update();

    initial forever begin
        #(STEP_NS);
        update();
    end

endmodule
