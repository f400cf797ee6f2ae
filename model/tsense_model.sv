// Real-number model of the sensor's switched-capacitor loop around the controller RTL.
`timescale 1ns/1ps

module tsense_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        nsel,
    input  logic [8:0]  k,
    input  logic        test,
    output logic [17:0] d,
    output logic        done,
    output logic        kerr,
    output logic        y
);

    // FRONT END AT THE DIE TEMPERATURE (V)
    real vbe1, vbe2;

    // OFFSETS AT THE DIE TEMPERATURE (V)
    real vos1;                 // OTA1, ahead of its input chopper
    real vos2;                 // OTA2
    real vcmp;                 // comparator, referred to U1 + U2

    // FIRST INTEGRATOR (F)
    real c_delta_p, c_delta_n; // delta-VBE banks of the two halves
    real c_vbe_p, c_vbe_n;     // VBE units
    real c_top_p, c_top_n;     // top-plate parasitics, reset in phase 1 like the units
    real c_int1;               // Cint1 a half
    real gain1;                // OTA1 DC gain
    real eta_delta, eta_vbe;   // charge taken in per charge sampled, delta-VBE and VBE

    // SECOND INTEGRATOR (F)
    real c_s2, c_top2, c_int2;
    real gain2;

    // NOISE (V, input-referred)
    real noise_sample_v;       // white, on integ1's sampled charge in volts on one unit
    real noise_hold_v;         // below the conversion rate, one draw a conversion, same reference
    real noise_integ2_v;       // white, on integ2's sampled U1
    integer noise_seed;
    real noise_hold;           // this conversion's draw of the held term

    // LOOP STATE
    real q1, q2;               // charge integrated on Cint1 and Cint2 (C)
    real u1, u2;               // differential outputs (V)
    real u1_held;              // U1 on integ2's sampling capacitors at the end of phase 2
    real v_phase1_p, v_phase1_n;
    real v_phase1_delta_p, v_phase1_delta_n;

    logic [17:0] d_ctrl;
    logic        s, chop, rsti, testq, vbe_p1, vbe_n1, vbe_p2, vbe_n2;

    tsense_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .start(start), .nsel(nsel), .k(k), .test(test), .y(y),
        .d(d_ctrl), .done(done), .kerr(kerr), .s(s), .chop(chop), .rsti(rsti), .testq(testq),
        .vbe_p1(vbe_p1), .vbe_n1(vbe_n1), .vbe_p2(vbe_p2), .vbe_n2(vbe_n2)
    );

    assign d = d_ctrl;

    // PARAMETERS
    // Every value comes from a block run at the corner and sample, passed as a plusarg. The
    // charge-transfer efficiencies are 1 where no run of the analog core gives them.
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s is missing", name);
        return value;
    endfunction

    initial begin
        vbe1      = parameter_value("vbe1");
        vbe2      = parameter_value("vbe2");
        vos1      = parameter_value("vos1");
        vos2      = parameter_value("vos2");
        vcmp      = parameter_value("vcmp");
        c_delta_p = parameter_value("c_delta_p");
        c_delta_n = parameter_value("c_delta_n");
        c_vbe_p   = parameter_value("c_vbe_p");
        c_vbe_n   = parameter_value("c_vbe_n");
        c_top_p   = parameter_value("c_top_p");
        c_top_n   = parameter_value("c_top_n");
        c_int1    = parameter_value("c_int1");
        gain1     = parameter_value("gain1");
        eta_delta = parameter_value("eta_delta");
        eta_vbe   = parameter_value("eta_vbe");
        c_s2      = parameter_value("c_s2");
        c_top2    = parameter_value("c_top2");
        c_int2    = parameter_value("c_int2");
        gain2     = parameter_value("gain2");
        noise_sample_v = parameter_value("noise_sample_v");
        noise_hold_v   = parameter_value("noise_hold_v");
        noise_integ2_v = parameter_value("noise_integ2_v");
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            $fatal(1, "model parameter noise_seed is missing");
        noise_hold = 0.0;
        q1 = 0.0;
        q2 = 0.0;
        u1 = 0.0;
        u2 = 0.0;
        u1_held = 0.0;
        y = 1'b0;
    end

    // PLATE VOLTAGES
    // The two delta-VBE banks share their enables with the destinations swapped.
    function automatic real delta_plate_p(input logic phase2, input logic selection, input logic testing);
        if (testing)
            return vbe2;
        return (phase2 && !selection) ? vbe2 : vbe1;
    endfunction

    function automatic real delta_plate_n(input logic phase2, input logic selection, input logic testing);
        if (testing)
            return vbe1;
        return (phase2 && !selection) ? vbe1 : vbe2;
    endfunction

    function automatic real unit_plate(input logic on_vbe1);
        return on_vbe1 ? vbe1 : 0.0;
    endfunction

    // FINITE-GAIN INTEGRATOR
    // With the virtual ground at -U/A, a charge q sampled on c_sampled moves the stored charge by
    // q*g and the old charge decays by p each cycle.
    function automatic real settle(input real q_old, input real q_in, input real c_sampled,
                                   input real c_int, input real gain);
        real denominator;
        denominator = c_int * (1.0 + 1.0 / gain) + c_sampled / gain;
        return (q_old * c_int * (1.0 + 1.0 / gain) + q_in * c_int) / denominator;
    endfunction

    // NOISE DRAWS
    // $dist_normal returns integers, so it draws in millionths of one sigma.
    function automatic real unit_normal();
        return 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
    endfunction

    real chop_sign;
    real q_signal, q_offset, c_sampled1, c_sampled2;
    real q_noise1, q_noise2, c_unit;

    // PHASE 1: DECISION, THEN INTEG2 INTEGRATES, THEN THE ARRAY SAMPLES
    // The comparator is strobed at the end of phase 2 and its decision reaches the controller
    // after the rising edge, as the SR latch's does.
    always @(posedge clk) begin
        y <= (u1 + u2 + vcmp > 0.0);
        #1;
        if (rsti) begin
            q1 = 0.0;
            q2 = 0.0;
            u1 = 0.0;
            u2 = 0.0;
            u1_held = 0.0;
            noise_hold = noise_hold_v * unit_normal();
        end else begin
            c_sampled2 = c_s2 + c_top2;
            q_noise2 = c_s2 * noise_integ2_v * unit_normal();
            q2 = settle(q2, c_s2 * u1_held + c_sampled2 * vos2 + q_noise2, c_sampled2, c_int2, gain2);
            u2 = q2 / c_int2 + vos2;
            chop_sign = chop ? -1.0 : 1.0;
            u1 = q1 / c_int1 + chop_sign * vos1;
        end
        v_phase1_p       = unit_plate(vbe_p1);
        v_phase1_n       = unit_plate(vbe_n1);
        v_phase1_delta_p = delta_plate_p(1'b0, 1'b0, testq);
        v_phase1_delta_n = delta_plate_n(1'b0, 1'b0, testq);
    end

    // PHASE 2: INTEG1 INTEGRATES, INTEG2 SAMPLES U1
    // A bottom plate stepping by dV puts C*dV on its half; U1 follows the P half less the N half.
    // In normal mode both halves step in opposite directions, so every charge comes from both.
    always @(negedge clk) begin
        #1;
        if (!rsti) begin
            chop_sign = chop ? -1.0 : 1.0;
            q_signal = eta_vbe * (c_vbe_p * (unit_plate(vbe_p2) - v_phase1_p)
                                  - c_vbe_n * (unit_plate(vbe_n2) - v_phase1_n))
                     + eta_delta * (c_delta_p * (delta_plate_p(1'b1, s, testq) - v_phase1_delta_p)
                                    - c_delta_n * (delta_plate_n(1'b1, s, testq) - v_phase1_delta_n));
            c_sampled1 = 0.5 * (c_delta_p + c_vbe_p + c_top_p + c_delta_n + c_vbe_n + c_top_n);
            q_offset = chop_sign * c_sampled1 * vos1;
            c_unit = 0.5 * (c_vbe_p + c_vbe_n);
            q_noise1 = c_unit * (noise_sample_v * unit_normal() + noise_hold);
            q1 = settle(q1, q_signal + q_offset + q_noise1, c_sampled1, c_int1, gain1);
            u1 = q1 / c_int1 + chop_sign * vos1;
            u1_held = u1;
        end
    end

endmodule
