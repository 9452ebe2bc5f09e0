// ==============================================================================
// eskarn.va: behavioural model of the receive front end
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------
// Every complex value x is exact at freq only: a positive reactance is an
// inductor and a negative one a capacitor of that value at freq, and a complex
// factor on a noise signal is its real part plus its imaginary part times d/dt
// over w0. OpenVAF takes a branch's form only from a condition written directly in
// parameters, so each state's values are picked inline.

`define REACTANCE(a, b, x) \
    if ((x) >= 0) V(a, b) <+ (x) / w0 * ddt(I(a, b)); \
    else I(a, b) <+ ddt(-V(a, b) / (w0 * (x)));

`define COMPLEX(re, im, signal) ((re) * (signal) + (im) / w0 * ddt(signal))

`define OF_STATE(v0, v1, v2, v3, v4, v5) \
    (state == 0 ? v0 : state == 1 ? v1 : state == 2 ? v2 : state == 3 ? v3 : state == 4 ? v4 : v5)

// ------------------------------------------------------------------------------
// Attenuator
// ------------------------------------------------------------------------------
// Each state is the attenuator's reciprocal three-port at freq (RFIN, OUT and
// VSS against the board ground ref), drawn as the six complex impedances that
// join every pair of terminals. VSS is a terminal because the line's junctions
// sit on it and the amplifier's currents move it. Each element's resistance
// makes thermal noise at the simulation's temperature, which is the noise of a
// passive network. A fitted negative resistance is kept, noiseless. The
// defaults are ideal 50 ohm pads of 6 dB a state.

`define ELEMENT(a, b, mid, r, x) \
    V(a, mid) <+ (r) * I(a, mid) + white_noise(kt4 * max(r, 0), "thermal"); \
    `REACTANCE(mid, b, x)

`define R_RFIN_OUT  `OF_STATE(r_rfin_out0, r_rfin_out1, r_rfin_out2, r_rfin_out3, r_rfin_out4, r_rfin_out5)
`define X_RFIN_OUT  `OF_STATE(x_rfin_out0, x_rfin_out1, x_rfin_out2, x_rfin_out3, x_rfin_out4, x_rfin_out5)
`define R_RFIN_VSS  `OF_STATE(r_rfin_vss0, r_rfin_vss1, r_rfin_vss2, r_rfin_vss3, r_rfin_vss4, r_rfin_vss5)
`define X_RFIN_VSS  `OF_STATE(x_rfin_vss0, x_rfin_vss1, x_rfin_vss2, x_rfin_vss3, x_rfin_vss4, x_rfin_vss5)
`define R_OUT_VSS   `OF_STATE(r_out_vss0, r_out_vss1, r_out_vss2, r_out_vss3, r_out_vss4, r_out_vss5)
`define X_OUT_VSS   `OF_STATE(x_out_vss0, x_out_vss1, x_out_vss2, x_out_vss3, x_out_vss4, x_out_vss5)
`define R_RFIN_REF  `OF_STATE(r_rfin_ref0, r_rfin_ref1, r_rfin_ref2, r_rfin_ref3, r_rfin_ref4, r_rfin_ref5)
`define X_RFIN_REF  `OF_STATE(x_rfin_ref0, x_rfin_ref1, x_rfin_ref2, x_rfin_ref3, x_rfin_ref4, x_rfin_ref5)
`define R_OUT_REF   `OF_STATE(r_out_ref0, r_out_ref1, r_out_ref2, r_out_ref3, r_out_ref4, r_out_ref5)
`define X_OUT_REF   `OF_STATE(x_out_ref0, x_out_ref1, x_out_ref2, x_out_ref3, x_out_ref4, x_out_ref5)
`define R_VSS_REF   `OF_STATE(r_vss_ref0, r_vss_ref1, r_vss_ref2, r_vss_ref3, r_vss_ref4, r_vss_ref5)
`define X_VSS_REF   `OF_STATE(x_vss_ref0, x_vss_ref1, x_vss_ref2, x_vss_ref3, x_vss_ref4, x_vss_ref5)

module eskarn_attenuator(rfin, out, vss, ref);
  inout rfin, out, vss, ref;
  electrical rfin, out, vss, ref;
  electrical rfin_out, rfin_vss, out_vss, rfin_ref, out_ref, vss_ref;

  (*type="instance"*) parameter integer state = 0 from [0:5];
  parameter real freq = 2.45e9 from (0:inf);

  // elements of each state: resistance and reactance at freq, ohm
  parameter real r_rfin_out0 = 0;        parameter real x_rfin_out0 = 0;
  parameter real r_rfin_vss0 = 1e9;      parameter real x_rfin_vss0 = 0;
  parameter real r_out_vss0  = 1e9;      parameter real x_out_vss0  = 0;
  parameter real r_rfin_ref0 = 1e9;      parameter real x_rfin_ref0 = 0;
  parameter real r_out_ref0  = 1e9;      parameter real x_out_ref0  = 0;
  parameter real r_vss_ref0  = 1e9;      parameter real x_vss_ref0  = 0;

  parameter real r_rfin_out1 = 37.352;   parameter real x_rfin_out1 = 0;
  parameter real r_rfin_vss1 = 1e9;      parameter real x_rfin_vss1 = 0;
  parameter real r_out_vss1  = 1e9;      parameter real x_out_vss1  = 0;
  parameter real r_rfin_ref1 = 150.476;  parameter real x_rfin_ref1 = 0;
  parameter real r_out_ref1  = 150.476;  parameter real x_out_ref1  = 0;
  parameter real r_vss_ref1  = 1e9;      parameter real x_vss_ref1  = 0;

  parameter real r_rfin_out2 = 93.247;   parameter real x_rfin_out2 = 0;
  parameter real r_rfin_vss2 = 1e9;      parameter real x_rfin_vss2 = 0;
  parameter real r_out_vss2  = 1e9;      parameter real x_out_vss2  = 0;
  parameter real r_rfin_ref2 = 83.545;   parameter real x_rfin_ref2 = 0;
  parameter real r_out_ref2  = 83.545;   parameter real x_out_ref2  = 0;
  parameter real r_vss_ref2  = 1e9;      parameter real x_vss_ref2  = 0;

  parameter real r_rfin_out3 = 195.435;  parameter real x_rfin_out3 = 0;
  parameter real r_rfin_vss3 = 1e9;      parameter real x_rfin_vss3 = 0;
  parameter real r_out_vss3  = 1e9;      parameter real x_out_vss3  = 0;
  parameter real r_rfin_ref3 = 64.402;   parameter real x_rfin_ref3 = 0;
  parameter real r_out_ref3  = 64.402;   parameter real x_out_ref3  = 0;
  parameter real r_vss_ref3  = 1e9;      parameter real x_vss_ref3  = 0;

  parameter real r_rfin_out4 = 394.646;  parameter real x_rfin_out4 = 0;
  parameter real r_rfin_vss4 = 1e9;      parameter real x_rfin_vss4 = 0;
  parameter real r_out_vss4  = 1e9;      parameter real x_out_vss4  = 0;
  parameter real r_rfin_ref4 = 56.735;   parameter real x_rfin_ref4 = 0;
  parameter real r_out_ref4  = 56.735;   parameter real x_out_ref4  = 0;
  parameter real r_vss_ref4  = 1e9;      parameter real x_vss_ref4  = 0;

  parameter real r_rfin_out5 = 789.779;  parameter real x_rfin_out5 = 0;
  parameter real r_rfin_vss5 = 1e9;      parameter real x_rfin_vss5 = 0;
  parameter real r_out_vss5  = 1e9;      parameter real x_out_vss5  = 0;
  parameter real r_rfin_ref5 = 53.266;   parameter real x_rfin_ref5 = 0;
  parameter real r_out_ref5  = 53.266;   parameter real x_out_ref5  = 0;
  parameter real r_vss_ref5  = 1e9;      parameter real x_vss_ref5  = 0;

  real w0, kt4;

  analog begin
    w0  = 2 * `M_PI * freq;
    kt4 = 4 * `P_K * $temperature;

    `ELEMENT(rfin, out, rfin_out, `R_RFIN_OUT, `X_RFIN_OUT)
    `ELEMENT(rfin, vss, rfin_vss, `R_RFIN_VSS, `X_RFIN_VSS)
    `ELEMENT(out,  vss, out_vss,  `R_OUT_VSS,  `X_OUT_VSS)
    `ELEMENT(rfin, ref, rfin_ref, `R_RFIN_REF, `X_RFIN_REF)
    `ELEMENT(out,  ref, out_ref,  `R_OUT_REF,  `X_OUT_REF)
    `ELEMENT(vss,  ref, vss_ref,  `R_VSS_REF,  `X_VSS_REF)
  end
endmodule

// ------------------------------------------------------------------------------
// Amplifier: LNA, buffer and bias
// ------------------------------------------------------------------------------
// The three-port impedance matrix at freq over IN, OUT and VSS against ref:
//   v_in  = z11 i_in + z12 i_out + z13 i_vss
//   v_out = vsat tanh((z21 i_in + z23 i_vss) / vsat) + z22 i_out
//   v_vss = z31 i_in + z32 i_out + z33 i_vss
// with each current flowing into its terminal. The buffer limits the output's
// whole swing, so the tanh takes the signal that reaches it through VSS too.
// The stage's noise is a voltage v in series with IN and a current i into the
// node behind it, correlated as i = gamma v + u, so that a source of impedance
// Zs sees v + i Zs. Every impedance of the matrix is noiseless.
//
// A cross term's imaginary part acts on the current's quadrature, its
// derivative over w0 rolled off by a pole at w0 / roll. Without the pole the
// cross terms' derivatives close loops among themselves and a transient stops
// at the first kink of its input. The coefficients are set so that each term
// is still exact at freq. The defaults are a 50 ohm stage of 16 dB with VSS an
// ideal ground.

`define ROLLED(re, im, signal, quadrature) \
    (((re) - (im) * roll) * (signal) + (im) * (1 + roll * roll) * (quadrature))

`define QUADRATURE(node, signal) \
    I(node, ref) <+ V(node, ref) + roll / w0 * ddt(V(node, ref)) - ddt(signal) / w0;

module eskarn_amplifier(in, out, vss, ref);
  inout in, out, vss, ref;
  electrical in, out, vss, ref;
  electrical behind, behind_cross, behind_self, out_cross, out_self, vss_cross, vss_self;
  electrical noise, quadrature_in, quadrature_out, quadrature_vss;

  parameter real freq = 2.45e9 from (0:inf);
  parameter real roll = 0.1 from (0:1);
  parameter real r11 = 50;    parameter real x11 = 0;
  parameter real r12 = 0;     parameter real x12 = 0;
  parameter real r13 = 0;     parameter real x13 = 0;
  parameter real r21 = 630;   parameter real x21 = 0;
  parameter real r22 = 50;    parameter real x22 = 0;
  parameter real r23 = 0;     parameter real x23 = 0;
  parameter real r31 = 0;     parameter real x31 = 0;
  parameter real r32 = 0;     parameter real x32 = 0;
  parameter real r33 = 0;     parameter real x33 = 0;
  parameter real vsat     = 1 from (0:inf);         // tanh limit of the open-circuit output, V
  parameter real noise_v2 = 0 from [0:inf);         // density of v, V^2/Hz
  parameter real noise_u2 = 0 from [0:inf);         // density of u, A^2/Hz
  parameter real gamma_re = 0;                      // gamma, S
  parameter real gamma_im = 0;

  real w0, i_in, i_out, i_vss, q_in, q_out, q_vss;

  analog begin
    w0 = 2 * `M_PI * freq;

    // noise at the input
    I(noise, ref) <+ V(noise, ref);
    I(noise, ref) <+ white_noise(noise_v2, "voltage");
    V(behind, in) <+ V(noise, ref);
    I(ref, behind) <+ `COMPLEX(gamma_re, gamma_im, V(noise, ref)) + white_noise(noise_u2, "current");

    // port currents and their quadratures
    i_in  = I(behind, behind_cross);
    i_out = I(out, out_cross);
    i_vss = I(vss, vss_cross);
    `QUADRATURE(quadrature_in,  i_in)
    `QUADRATURE(quadrature_out, i_out)
    `QUADRATURE(quadrature_vss, i_vss)
    q_in  = V(quadrature_in, ref);
    q_out = V(quadrature_out, ref);
    q_vss = V(quadrature_vss, ref);

    // impedance matrix
    V(behind, behind_cross) <+ `ROLLED(r12, x12, i_out, q_out) + `ROLLED(r13, x13, i_vss, q_vss);
    V(behind_cross, behind_self) <+ r11 * I(behind_cross, behind_self);
    `REACTANCE(behind_self, ref, x11)

    V(out, out_cross) <+ vsat * tanh((`ROLLED(r21, x21, i_in, q_in) + `ROLLED(r23, x23, i_vss, q_vss)) / vsat);
    V(out_cross, out_self) <+ r22 * I(out_cross, out_self);
    `REACTANCE(out_self, ref, x22)

    V(vss, vss_cross) <+ `ROLLED(r31, x31, i_in, q_in) + `ROLLED(r32, x32, i_out, q_out);
    V(vss_cross, vss_self) <+ r33 * I(vss_cross, vss_self);
    `REACTANCE(vss_self, ref, x33)
  end
endmodule
