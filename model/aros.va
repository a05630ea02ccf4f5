// ----------------------------------------------------------------------------
// aros.va  averaged model of the AROS coil channel
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// The servo is its chopper-averaged integrator, so the model holds no clock.
// Each amplifier is a single pole and drives ideal outputs about vref; the
// load that each stage sees in the channel is inside its measured gain.
module aros_channel(coil_p, coil_n, out_p, out_n, vref);
    inout coil_p, coil_n, out_p, out_n, vref;
    electrical coil_p, coil_n, out_p, out_n, vref;

    // V1, A2's summing nodes Vx, the node between R3 and C3, servo nodes
    electrical v1p, v1n, vxp, vxn, x3p, x3n, ina, inb, intp, intn;

    // differential output of A1 and of A2 before the output split
    electrical a1, a2;

    // ------------------------------------------------------------------------
    // Passives, per side
    // ------------------------------------------------------------------------
    parameter real r1p    = 40e3     from (0:inf);
    parameter real r1n    = 40e3     from (0:inf);
    parameter real c1p    = 28.4e-12 from (0:inf);
    parameter real c1n    = 28.4e-12 from (0:inf);
    parameter real r2p    = 40e3     from (0:inf);
    parameter real r2n    = 40e3     from (0:inf);
    parameter real r3p    = 41.8e3   from (0:inf);
    parameter real r3n    = 41.8e3   from (0:inf);
    parameter real c3p    = 28.4e-12 from (0:inf);
    parameter real c3n    = 28.4e-12 from (0:inf);
    parameter real r4p    = 2.76e6   from (0:inf);
    parameter real r4n    = 2.76e6   from (0:inf);
    parameter real rs_ap  = 20e6     from (0:inf);
    parameter real rs_an  = 20e6     from (0:inf);
    parameter real rs_bn  = 20e6     from (0:inf);
    parameter real rs_bp  = 20e6     from (0:inf);
    parameter real rfb_p  = 310e3    from (0:inf);
    parameter real rfb_n  = 310e3    from (0:inf);
    parameter real cint_p = 73.4e-12 from (0:inf);
    parameter real cint_n = 73.4e-12 from (0:inf);

    // ------------------------------------------------------------------------
    // Amplifiers
    // ------------------------------------------------------------------------
    parameter real a1_gain   = 1e3   from (0:inf);
    parameter real a1_unity  = 10e6  from (0:inf);
    parameter real a1_offset = 0;
    parameter real a2_gain   = 4e4   from (0:inf);
    parameter real a2_unity  = 5e6   from (0:inf);
    parameter real a2_offset = 0;

    // averaged servo amplifier, its input conductance and pumped currents
    parameter real servo_gain     = 1e4 from (0:inf);
    parameter real servo_input_g  = 0;
    parameter real servo_residual = 0;
    parameter real ina_current    = 0;
    parameter real inb_current    = 0;

    analog begin
        // --------------------------------------------------------------------
        // A1, transimpedance stage with R1 || C1
        // --------------------------------------------------------------------
        I(a1) <+ V(a1) - a1_gain * (V(coil_p, coil_n) + a1_offset);
        I(a1) <+ ddt(V(a1)) * a1_gain / (`M_TWO_PI * a1_unity);
        V(v1p, vref) <+ 0.5 * V(a1);
        V(v1n, vref) <+ -0.5 * V(a1);

        I(v1n, coil_p) <+ V(v1n, coil_p) / r1p + c1p * ddt(V(v1n, coil_p));
        I(v1p, coil_n) <+ V(v1p, coil_n) / r1n + c1n * ddt(V(v1p, coil_n));

        // --------------------------------------------------------------------
        // A2, output stage with R2 in and R4 || (R3 + C3) back
        // --------------------------------------------------------------------
        I(v1p, vxp) <+ V(v1p, vxp) / r2p;
        I(v1n, vxn) <+ V(v1n, vxn) / r2n;

        I(out_n, vxp) <+ V(out_n, vxp) / r4p;
        I(out_p, vxn) <+ V(out_p, vxn) / r4n;
        I(out_n, x3p) <+ V(out_n, x3p) / r3p;
        I(out_p, x3n) <+ V(out_p, x3n) / r3n;
        I(x3p, vxp)   <+ c3p * ddt(V(x3p, vxp));
        I(x3n, vxn)   <+ c3n * ddt(V(x3n, vxn));

        I(a2) <+ V(a2) - a2_gain * (V(vxp, vxn) + a2_offset);
        I(a2) <+ ddt(V(a2)) * a2_gain / (`M_TWO_PI * a2_unity);
        V(out_p, vref) <+ 0.5 * V(a2);
        V(out_n, vref) <+ -0.5 * V(a2);

        // --------------------------------------------------------------------
        // Servo: Rs sensing across both R2, integrator, Rfb crossed once
        // --------------------------------------------------------------------
        I(v1p, ina) <+ V(v1p, ina) / rs_ap;
        I(vxn, ina) <+ V(vxn, ina) / rs_an;
        I(v1n, inb) <+ V(v1n, inb) / rs_bn;
        I(vxp, inb) <+ V(vxp, inb) / rs_bp;

        // servo_offset reads the input currents in unity feedback, where the
        // input sits at the residual, so the conductance acts about that point
        I(ina, inb) <+ servo_input_g * (V(ina, inb) - servo_residual);
        I(ina)      <+ ina_current;
        I(inb)      <+ inb_current;

        I(intp, ina) <+ cint_p * ddt(V(intp, ina));
        I(intn, inb) <+ cint_n * ddt(V(intn, inb));
        V(intp, vref) <+ -0.5 * servo_gain * (V(ina, inb) - servo_residual);
        V(intn, vref) <+ 0.5 * servo_gain * (V(ina, inb) - servo_residual);

        I(intp, coil_p) <+ V(intp, coil_p) / rfb_p;
        I(intn, coil_n) <+ V(intn, coil_n) / rfb_n;
    end
endmodule
