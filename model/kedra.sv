// =====================================================================================================================
// kedra_model: real-number model of the chopped amplifier
// =====================================================================================================================
// A differential real-number model of kedra (Icarus Verilog, iverilog -g2012) that reads like its equations. It is
// driven by the timing logic's phases (rtl/kedra_timing.sv: ph1, ph2, rrlp, pre) and keeps its own time step.
// Only the differential mode is modelled: the CMFB loops are taken as ideal (each output sits at vdd/2 plus or minus
// half the difference) and the input common mode is rejected. Voltages in V, charges in C, capacitances in F.
//
//   CH1      x = s vin, CH3  y = -s vout, CH2  a2 = -s o1        s = +1 in PH1, -1 in PH2; open in the dead time
//   GN, GP   Q_GN = sum C_k (g - x_k) + C_PAR_GN g + C_INT (g - p),  Q_GP = C_INT (p - g) + C_P2 p
//            so  p = KAPPA g + Q_GP/C_GP  and  g = (Q_GN + KAPPA Q_GP + sum_closed C_k x_k - sum_open q_k)
//                                               / (sum_closed C_k + C_PAR)
//            C_PAR = C_INT (1 - KAPPA) + C_PAR_GN (all that GN sees but C_S and C_F, Miller included)
//   stage 1  (C_O1 + C_IN [CH2 closed]) do1/dt = -GM (g + VOS1) - GM_P Q_GP/C_GP - o1/R_O,  R_O = A1/GM
//            GM = gm_N + KAPPA gm_P (the push-pull pair's transconductance, the PMOS through C_INT)
//   amp2     dv2/dt = 2 pi FU VL tanh((a2 - vin_dc(v2))/VL): a Miller integrator (FU = gm1/(2 pi C_c)) whose leak is
//            the input that the block's DC transfer curve needs for v2 (so its DC gain and curvature are the
//            block's), with the input pair's tanh as the slew limit; vout = v2 + TZ2 dv2/dt (the R_z zero) through
//            the poles FP2 and FP3
//   RRL      rr = A_RRL_N (o1 + s VOS_RRL), rp = A_RRL_P (o1 + s VOS_RRL), each through the OTA's output pole;
//            each RRLP pulse moves Q_GN += C_SW_N (rr - g) and Q_GP += C_SW_P (rp - p): an integrator sampled at
//            T/4 and 3T/4, suppression S = 1 + A1 A_RRL_N, k S of the error corrected a pulse
//   PRE      g = p = 0 (GN held at VGN, GP at VBP)
//
// Parameters: the defaults below are tt_1v20_27c, fitted by model/run.py from block runs of this step's netlists
// (kedra_core extracted, the other blocks schematic) and copied from its kedra_fit.svh; where one came from
// elsewhere its comment says so. For another corner, model/run.py writes kedra_fit.svh (the same assignments)
// and compiles with +define+KEDRA_FIT and that file's folder on the include path.
`timescale 1ns / 1ps

module kedra_model (
    input  logic ph1,
    input  logic ph2,
    input  logic rrlp,
    input  logic pre,
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn
);

  // ---- constants ----------------------------------------------------------------------------------------------------
  localparam real PI     = 3.14159265358979;
  localparam int  TABMAX = 256;  // largest DC-curve table

  // ---- parameters (defaults: tt_1v20_27c) ---------------------------------------------------------------------------
  real VDD;         // supply, V: the outputs' common mode is VDD/2
  real C_S;         // input capacitor a side: 100 cap_cmim units of 8.165 um (ip/kedra_core.spice), kit model
  real C_F;         // feedback capacitor: one unit (ip/kedra_core.spice), kit model
  real C_INT;       // PMOS coupling capacitor: 20 units of 25.8 um (ip/kedra_core.spice), kit model
  real C_PAR;       // all but C_S and C_F at GN, differential, at 2 kHz (frozen AC, FB injection)
  real KAPPA;       // GP/GN at 2 kHz (frozen AC): C_INT/(C_INT + C_P2)
  real GM;          // stage-1 transconductance gm_N + KAPPA gm_P (frozen AC, three excitations)
  real GM_P;        // the PMOS pair's gm, the RRL's handle on GP (frozen AC)
  real A1;          // stage-1 gain |O1/GN| at 2 kHz (frozen AC)
  real C_O1;        // O1's capacitance without amp2's input: from the stage-1 pole and R_O (frozen AC)
  real C_IN;        // amp2's input capacitance a side, differential drive, 10 kHz (amp2 block AC)
  real VOS1;        // stage-1 input offset at GN, systematic (frozen op)
  real FU;          // amp2's unity-gain frequency gm1/(2 pi C_c) in place (frozen AC: zero and poles fitted over
                    // 1 to 300 kHz, then FU set so that |A2| at 2 kHz is the measured one)
  real TZ2;         // amp2's zero, (1 + s TZ2), about C_c (R_z - 1/gm6): negative for a right-half-plane zero
  real FP2;         // amp2's second pole (frozen AC, with TZ2)
  real FP3;         // amp2's third pole (frozen AC, with TZ2)
  real VL;          // amp2's input-pair linear range 2 n U_T: gm/ID 33 (ip/amp2.spice), not fitted
  real A_RRL_N;     // RRL OTA gain, VGN-centred pair (frozen AC, 200 Hz)
  real A_RRL_P;     // RRL OTA gain, VBP-centred pair (frozen AC, 200 Hz)
  real F_RRL_N;     // RRL OTA output pole, VGN pair (frozen AC, -3 dB)
  real F_RRL_P;     // RRL OTA output pole, VBP pair (frozen AC, -3 dB)
  real VOS_RRL;     // RRL OTA input offset, systematic (frozen op)
  real C_SW_N;      // charge per RRLP pulse per volt, GN's switched rhigh (switched-resistor transient)
  real C_SW_P;      // the same at GP's level (switched-resistor transient)
  real DT_NS = 100.0;  // fixed time step, ns (events on ph1, ph2, rrlp and pre fall between steps exactly): 1/6 of
                       // stage 1's time constant; set before time 0 so that the stepping process starts with it
  int  TAB_N;       // amp2 DC curve: points
  real TAB_VO0;     // first output of the table, V (differential)
  real TAB_DVO;     // output step of the table, V
  real TAB_VI[TABMAX];  // input that holds each output, V (differential; amp2 block DC sweep, offset included)
  real TAB_SL[TABMAX];  // its slope d(vin)/d(vout) at each output (monotone, from the sweep)

  // defaults: tt_1v20_27c, from model/run.py's fit (signoff sim ... model --corner tt_1v20_27c, this step's
  // netlists, kedra_core extracted), amp2's table resampled to 33 points; VL from ip/amp2.spice (not fitted)
  initial begin
    VDD      =  1.200000e+00;
    C_S      =  1.013070e-11;
    C_F      =  1.013070e-13;
    C_INT    =  2.005180e-11;
    C_PAR    =  6.722984e-12;
    KAPPA    =  7.709063e-01;
    GM       =  1.499062e-04;
    GM_P     =  9.113761e-05;
    A1       =  6.430423e+01;
    C_O1     =  5.334176e-13;
    C_IN     =  8.692480e-13;
    VOS1     = -3.890676e-09;
    FU       =  3.078521e+04;
    TZ2      = -5.368209e-08;
    FP2      =  1.033185e+06;
    FP3      =  3.162278e+07;
    VL       =  6.000000e-02;
    A_RRL_N  =  1.621025e+00;
    A_RRL_P  =  1.444721e+00;
    F_RRL_N  =  1.616388e+04;
    F_RRL_P  =  3.107921e+04;
    VOS_RRL  = -1.403614e-08;
    C_SW_N   =  2.616920e-14;
    C_SW_P   =  2.595240e-14;
    TAB_N    = 33;
    TAB_VO0  = -1.074718e+00;
    TAB_DVO  =  6.716987e-02;
    TAB_VI[ 0] = -1.500000e-03;  TAB_SL[ 0] = 2.015633e-02;  // vout -1.0747 V
    TAB_VI[ 1] = -6.998384e-04;  TAB_SL[ 1] = 6.458561e-03;  // vout -1.0075 V
    TAB_VI[ 2] = -4.431559e-04;  TAB_SL[ 2] = 1.976712e-03;  // vout -0.9404 V
    TAB_VI[ 3] = -3.630368e-04;  TAB_SL[ 3] = 7.351513e-04;  // vout -0.8732 V
    TAB_VI[ 4] = -3.230889e-04;  TAB_SL[ 4] = 5.115147e-04;  // vout -0.8060 V
    TAB_VI[ 5] = -2.908592e-04;  TAB_SL[ 5] = 4.578191e-04;  // vout -0.7389 V
    TAB_VI[ 6] = -2.610638e-04;  TAB_SL[ 6] = 4.323388e-04;  // vout -0.6717 V
    TAB_VI[ 7] = -2.325535e-04;  TAB_SL[ 7] = 4.169482e-04;  // vout -0.6045 V
    TAB_VI[ 8] = -2.049432e-04;  TAB_SL[ 8] = 4.059073e-04;  // vout -0.5374 V
    TAB_VI[ 9] = -1.780204e-04;  TAB_SL[ 9] = 3.964855e-04;  // vout -0.4702 V
    TAB_VI[10] = -1.516515e-04;  TAB_SL[10] = 3.894218e-04;  // vout -0.4030 V
    TAB_VI[11] = -1.257391e-04;  TAB_SL[11] = 3.830263e-04;  // vout -0.3358 V
    TAB_VI[12] = -1.001777e-04;  TAB_SL[12] = 3.781953e-04;  // vout -0.2687 V
    TAB_VI[13] = -7.488852e-05;  TAB_SL[13] = 3.749704e-04;  // vout -0.2015 V
    TAB_VI[14] = -4.981230e-05;  TAB_SL[14] = 3.718418e-04;  // vout -0.1343 V
    TAB_VI[15] = -2.487270e-05;  TAB_SL[15] = 3.701259e-04;  // vout -0.0672 V
    TAB_VI[16] = -8.145249e-10;  TAB_SL[16] = 3.701448e-04;  // vout -0.0000 V
    TAB_VI[17] =  2.487424e-05;  TAB_SL[17] = 3.710543e-04;  // vout  0.0672 V
    TAB_VI[18] =  4.980946e-05;  TAB_SL[18] = 3.725740e-04;  // vout  0.1343 V
    TAB_VI[19] =  7.489206e-05;  TAB_SL[19] = 3.747980e-04;  // vout  0.2015 V
    TAB_VI[20] =  1.001800e-04;  TAB_SL[20] = 3.783344e-04;  // vout  0.2687 V
    TAB_VI[21] =  1.257403e-04;  TAB_SL[21] = 3.823805e-04;  // vout  0.3358 V
    TAB_VI[22] =  1.516561e-04;  TAB_SL[22] = 3.888572e-04;  // vout  0.4030 V
    TAB_VI[23] =  1.780200e-04;  TAB_SL[23] = 3.968639e-04;  // vout  0.4702 V
    TAB_VI[24] =  2.049422e-04;  TAB_SL[24] = 4.052467e-04;  // vout  0.5374 V
    TAB_VI[25] =  2.325547e-04;  TAB_SL[25] = 4.169180e-04;  // vout  0.6045 V
    TAB_VI[26] =  2.610683e-04;  TAB_SL[26] = 4.339415e-04;  // vout  0.6717 V
    TAB_VI[27] =  2.908567e-04;  TAB_SL[27] = 4.566086e-04;  // vout  0.7389 V
    TAB_VI[28] =  3.230914e-04;  TAB_SL[28] = 5.120766e-04;  // vout  0.8060 V
    TAB_VI[29] =  3.630366e-04;  TAB_SL[29] = 7.351665e-04;  // vout  0.8732 V
    TAB_VI[30] =  4.431545e-04;  TAB_SL[30] = 1.978339e-03;  // vout  0.9404 V
    TAB_VI[31] =  6.998380e-04;  TAB_SL[31] = 6.450078e-03;  // vout  1.0075 V
    TAB_VI[32] =  1.500000e-03;  TAB_SL[32] = 2.011441e-02;  // vout  1.0747 V
`ifdef KEDRA_FIT
`include "kedra_fit.svh"
`endif
    // run-time overrides for studies (model/long.py): the time step and an offset at stage 1's input
    if ($value$plusargs("kedra_dt_ns=%f", DT_NS)) $display("kedra_model: time step %0.3f ns", DT_NS);
    if ($value$plusargs("kedra_vos1=%f", VOS1)) $display("kedra_model: VOS1 %g V", VOS1);
    derive();
    voutp = VDD / 2.0;
    voutn = VDD / 2.0;
  end

  // ---- derived quantities -------------------------------------------------------------------------------------------
  real R_O, C_GP, W_U, TAU2, TAU3, TAU_RN, TAU_RP;
  function void derive();
    R_O    = A1 / GM;
    C_GP   = C_INT / KAPPA;
    W_U    = 2.0 * PI * FU;
    TAU2   = 1.0 / (2.0 * PI * FP2);
    TAU3   = 1.0 / (2.0 * PI * FP3);
    TAU_RN = 1.0 / (2.0 * PI * F_RRL_N);
    TAU_RP = 1.0 / (2.0 * PI * F_RRL_P);
  endfunction

  // ---- amp2's DC curve: the input that holds output v, and its slope (cubic Hermite on a uniform grid, with the
  // table's monotone slopes, so the interpolated curve stays monotonic) ----------------------------------------------
  real vin_dc, dvin_dc;  // results of dc_inverse
  function void dc_inverse(input real v);
    real u, t, t2, t3;
    int  i;
    u = (v - TAB_VO0) / TAB_DVO;
    if (u <= 0.0) begin  // off the table: its end slope carries on (the output's saturation)
      dvin_dc = TAB_SL[0];
      vin_dc  = TAB_VI[0] + dvin_dc * (v - TAB_VO0);
    end else if (u >= TAB_N - 1) begin
      dvin_dc = TAB_SL[TAB_N - 1];
      vin_dc  = TAB_VI[TAB_N - 1] + dvin_dc * (v - TAB_VO0 - (TAB_N - 1) * TAB_DVO);
    end else begin
      i  = int'($floor(u));
      t  = u - i;
      t2 = t * t;
      t3 = t2 * t;
      vin_dc  = (2.0 * t3 - 3.0 * t2 + 1.0) * TAB_VI[i] + (t3 - 2.0 * t2 + t) * TAB_DVO * TAB_SL[i]
              + (-2.0 * t3 + 3.0 * t2) * TAB_VI[i + 1] + (t3 - t2) * TAB_DVO * TAB_SL[i + 1];
      dvin_dc = ((6.0 * t2 - 6.0 * t) * (TAB_VI[i] - TAB_VI[i + 1])) / TAB_DVO
              + (3.0 * t2 - 4.0 * t + 1.0) * TAB_SL[i] + (3.0 * t2 - 2.0 * t) * TAB_SL[i + 1];
    end
  endfunction

  // ---- state --------------------------------------------------------------------------------------------------------
  int  s       = 0;    // chopper state: +1 PH1, -1 PH2, 0 open (dead time)
  bit  held    = 1;    // PRE
  real q_gn    = 0.0;  // charge on GN (differential)
  real q_gp    = 0.0;  // charge on GP, put there by the RRL
  real q_s     = 0.0;  // C_S's charge, held while CH1 is open
  real q_f     = 0.0;  // C_F's charge, held while CH3 is open
  real g       = 0.0;  // GN
  real p       = 0.0;  // GP
  real o1      = 0.0;  // stage-1 output
  real a2      = 0.0;  // amp2's input (held while CH2 is open)
  real v2      = 0.0;  // amp2's Miller node, before the second pole
  real u2      = 0.0;  // v2 with amp2's zero
  real v3      = 0.0;  // after the second pole
  real vo      = 0.0;  // output, differential
  real rr      = 0.0;  // RRL OTA output to GN
  real rp      = 0.0;  // RRL OTA output to GP
  real t_last  = 0.0;  // time of the state, ns

  // ---- the capacitor network: GN and GP from the charges and the chopper state --------------------------------------
  function void network();
    real vin, num, den;
    vin = vinp - vinn;
    if (held) begin
      g = 0.0;
      p = 0.0;
      if (s != 0) begin
        q_s = -C_S * s * vin;
        q_f = C_F * s * vo;
      end
      q_gp = 0.0;
      q_gn = q_s + q_f;
      return;
    end
    num = q_gn + KAPPA * q_gp;
    den = C_PAR;
    if (s != 0) begin
      num = num + C_S * s * vin - C_F * s * vo;
      den = den + C_S + C_F;
    end else begin
      num = num - q_s - q_f;
    end
    g = num / den;
    p = KAPPA * g + q_gp / C_GP;
    if (s != 0) begin
      q_s = C_S * (g - s * vin);
      q_f = C_F * (g + s * vo);
    end
  endfunction

  // ---- one step of h seconds, inputs held (exact for each first-order section) --------------------------------------
  // decay factors exp(-h/tau), kept for the last step length (most steps are DT_NS long)
  real h_k = -1.0, k_o1o, k_o1c, k_2, k_3, k_rn, k_rp;
  function void factors(input real h);
    if (h == h_k) return;
    h_k   = h;
    k_o1o = $exp(-h / (R_O * C_O1));
    k_o1c = $exp(-h / (R_O * (C_O1 + C_IN)));
    k_2   = $exp(-h / TAU2);
    k_3   = $exp(-h / TAU3);
    k_rn  = $exp(-h / TAU_RN);
    k_rp  = $exp(-h / TAU_RP);
  endfunction

  function void step(input real h);
    real o1_t, e, th, rate, slope, e2;
    factors(h);
    network();
    // stage 1: O1 towards its target through R_O and O1's capacitance (with amp2's input while CH2 is closed)
    o1_t = -R_O * (GM * (g + VOS1) + GM_P * q_gp / C_GP);
    o1   = o1_t + (o1 - o1_t) * ((s != 0) ? k_o1c : k_o1o);
    if (s != 0) a2 = -s * o1;
    // amp2: Miller integrator with the DC curve's leak (semi-implicit in v2, so a steep curve stays stable)
    dc_inverse(v2);
    e     = (a2 - vin_dc) / VL;
    e2    = (e > 20.0) ? $exp(40.0) : (e < -20.0) ? $exp(-40.0) : $exp(2.0 * e);
    th    = (e2 - 1.0) / (e2 + 1.0);
    rate  = W_U * VL * th;
    slope = W_U * (1.0 - th * th) * dvin_dc;
    v2    = v2 + h * rate / (1.0 + h * slope);
    u2    = v2 + TZ2 * rate / (1.0 + h * slope);
    v3    = u2 + (v3 - u2) * k_2;
    vo    = v3 + (vo - v3) * k_3;
    // RRL OTA: chopped at input and output, so its own offset alternates; output pole of its output capacitors
    rr = A_RRL_N * (o1 + s * VOS_RRL) + (rr - A_RRL_N * (o1 + s * VOS_RRL)) * k_rn;
    rp = A_RRL_P * (o1 + s * VOS_RRL) + (rp - A_RRL_P * (o1 + s * VOS_RRL)) * k_rp;
  endfunction

  // advance the state to the present time (each step starts by solving the network for its inputs)
  function void advance();
    real h;
    h = ($realtime - t_last) * 1e-9;
    if (h > 0.0) step(h);
    t_last = $realtime;
  endfunction

  // ---- time: a fixed step, and the phases' edges as events ----------------------------------------------------------
  always begin
    #(DT_NS);
    advance();
    voutp = VDD / 2.0 + vo / 2.0;
    voutn = VDD / 2.0 - vo / 2.0;
  end

  // choppers: CH1, CH2 and CH3 all switch on PH1/PH2; a switch that closes shares charge with its node
  int s_new;
  always @(ph1 or ph2) begin
    advance();
    network();
    s_new = (ph1 && !ph2) ? 1 : (ph2 && !ph1) ? -1 : 0;
    if (s_new != 0 && s == 0) begin
      // CH2 closes: amp2's input capacitance, holding a2, meets O1 (a2 = -s o1, so o1 sees -s a2)
      o1 = (C_O1 * o1 - C_IN * s_new * a2) / (C_O1 + C_IN);
      a2 = -s_new * o1;
    end
    s = s_new;
    network();
  end

  always @(pre) begin
    advance();
    network();
    held = pre;
    network();
  end

  // RRL: each pulse moves C_SW (V_RRL - V_gate) onto GN and GP
  always @(posedge rrlp) begin
    advance();
    network();
    if (!held) begin
      q_gn = q_gn + C_SW_N * (rr - g);
      q_gp = q_gp + C_SW_P * (rp - p);
      network();
    end
  end

endmodule
