// Reset-line driver, real-number model

`timescale 1ns / 1ps

module rld_model #(
    // Defaults are the typical corner's fit (make model_params); model/params holds every corner
    // Open loop into the 10 pF line, A(s) = A0 (1 + s/wz) / ((1 + s/w1) (1 + s/w2)), with
    // w1 = 2 pi GBW / A0, fitted at both ends of the input range (LO 0.8 V, HI 1.6 V) and
    // interpolated on vin between them. A negative zero lies in the right half-plane.
    parameter real A0_FAST_LO     = 8716.0,
    parameter real A0_FAST_HI     = 1.12e4,
    parameter real GBW_FAST_LO_HZ = 1.282e7,
    parameter real GBW_FAST_HI_HZ = 1.284e7,
    parameter real P2_FAST_LO_HZ  = 2.59e7,
    parameter real P2_FAST_HI_HZ  = 2.461e7,
    parameter real Z_FAST_LO_HZ   = -3.423e8,
    parameter real Z_FAST_HI_HZ   = -2.937e8,

    // Each edge's slew rate (V/s) and the second stage's current that its recovery shows
    parameter real SR_RISE_FAST   = 1.247e7,
    parameter real SR_FALL_FAST   = 1.338e7,
    parameter real I2_RISE_FAST   = 2.929e-4,
    parameter real I2_FALL_FAST   = 2.607e-4,

    // The same, low-power mode
    parameter real A0_LP_LO       = 1.342e4,
    parameter real A0_LP_HI       = 1.537e4,
    parameter real GBW_LP_LO_HZ   = 2.824e6,
    parameter real GBW_LP_HI_HZ   = 2.81e6,
    parameter real P2_LP_LO_HZ    = 6.98e6,
    parameter real P2_LP_HI_HZ    = 6.699e6,
    parameter real Z_LP_LO_HZ     = -1.21e8,
    parameter real Z_LP_HI_HZ     = -9.777e7,
    parameter real SR_RISE_LP     = 1.582e6,
    parameter real SR_FALL_LP     = 1.694e6,
    parameter real I2_RISE_LP     = 3.319e-5,
    parameter real I2_FALL_LP     = 2.264e-5,

    // Offset, vout - vin in unity gain
    parameter real VOS_FAST       = -3.632e-5,
    parameter real VOS_LP         = -3.493e-5,

    // Precharge: the switch, the source driving vin and the line
    parameter real R_PRE_OHM      = 114.0,
    parameter real R_SOURCE_OHM   = 1000.0,
    parameter real C_LINE_F       = 1e-11,

    // Quiescent supply currents
    parameter real I_VDDH_FAST    = 3.656e-4,
    parameter real I_VDDH_LP      = 4.644e-5,
    parameter real I_VDDH_PD      = 4.192e-8,
    parameter real I_VDDL_ON      = 1.939e-10,
    parameter real I_VDDL_PD      = 1.28e-10,

    // Internal time step
    parameter real STEP_NS        = 0.05
) (
    input  logic vddh_on,
    input  logic vddl_on,
    input  logic bias_en,
    input  logic fast,
    input  logic park,
    input  logic pre,
    input  real  vin,
    output real  vout,
    output real  i_vddh,
    output real  i_vddl
);

  localparam real Pi = 3.14159265358979;
  localparam real Dt = STEP_NS * 1e-9;
  localparam real VinLo = 0.8;
  localparam real VinHi = 1.6;

  // State: x is the first stage's output scaled to volts (A0 times the error at DC), drive the
  // second stage's output ahead of the output switch, line the reset line
  real x, drive, line, slope;

  real share, a0, w1, wg, w2, inv_wz, sr_rise, sr_fall, i2_rise, i2_fall, vos;
  real error, demand, dx, target, load, gm_ratio, previous;
  logic biased, running, precharging;

  assign vout = line;

  function automatic real mix(input real lo, input real hi);
    return lo + (hi - lo) * share;
  endfunction

  // Start discharged, then step in fixed time
  initial begin
    x = 0.0;
    drive = 0.0;
    line = 0.0;
    slope = 0.0;
    i_vddh = 0.0;
    i_vddl = 0.0;
    forever begin
      #(STEP_NS);

      // Select the mode's parameters at this input level
      share = (vin - VinLo) / (VinHi - VinLo);
      share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
      if (fast) begin
        a0 = mix(A0_FAST_LO, A0_FAST_HI);
        wg = 2.0 * Pi * mix(GBW_FAST_LO_HZ, GBW_FAST_HI_HZ);
        w2 = 2.0 * Pi * mix(P2_FAST_LO_HZ, P2_FAST_HI_HZ);
        inv_wz = mix(1.0 / Z_FAST_LO_HZ, 1.0 / Z_FAST_HI_HZ) / (2.0 * Pi);
        sr_rise = SR_RISE_FAST; sr_fall = SR_FALL_FAST;
        i2_rise = I2_RISE_FAST; i2_fall = I2_FALL_FAST;
        vos = VOS_FAST;
      end else begin
        a0 = mix(A0_LP_LO, A0_LP_HI);
        wg = 2.0 * Pi * mix(GBW_LP_LO_HZ, GBW_LP_HI_HZ);
        w2 = 2.0 * Pi * mix(P2_LP_LO_HZ, P2_LP_HI_HZ);
        inv_wz = mix(1.0 / Z_LP_LO_HZ, 1.0 / Z_LP_HI_HZ) / (2.0 * Pi);
        sr_rise = SR_RISE_LP; sr_fall = SR_FALL_LP;
        i2_rise = I2_RISE_LP; i2_fall = I2_FALL_LP;
        vos = VOS_LP;
      end
      w1 = wg / a0;

      // Decode the pins as the level shifters and the output switch do
      // Without VDDL the shifters hold every control low, so the amplifier is powered down.
      biased      = vddh_on && vddl_on && bias_en;
      running     = biased && !park;
      precharging = vddh_on && vddl_on && pre;
      previous    = line;

      // First stage: transconductance into Cc, limited to each edge's slew rate
      // Parked, the amplifier closes its loop on its own drive node; running, on the line.
      if (biased) begin
        error  = vin + vos - (running ? line : drive);
        demand = wg * error - w1 * x;
        dx     = demand > sr_rise ? sr_rise : (demand < -sr_fall ? -sr_fall : demand);
        target = x + dx * inv_wz;
        x      = x + dx * Dt;

        // Second stage: its pole moves with gm5, which follows the square root of the
        // current left to M5 once the line takes C dv/dt of the second stage's current
        load = running ? C_LINE_F * slope : 0.0;
        gm_ratio = load >= 0.0 ? 1.0 - load / i2_rise : 1.0 - load / i2_fall;
        gm_ratio = gm_ratio < 0.0025 ? 0.05 : $sqrt(gm_ratio);
        drive = drive + (target - drive) * (1.0 - $exp(-w2 * gm_ratio * Dt));
      end

      // Step the line
      if (running) line = drive;
      else if (precharging)
        line = line + (vin - line) * (1.0 - $exp(-Dt / ((R_PRE_OHM + R_SOURCE_OHM) * C_LINE_F)));
      slope = (line - previous) / Dt;

      // Supply currents: quiescent, and the line's charge from VDDH while the amplifier drives
      if (!vddh_on) i_vddh = 0.0;
      else if (biased) i_vddh = fast ? I_VDDH_FAST : I_VDDH_LP;
      else i_vddh = I_VDDH_PD;
      if (running && slope > 0.0) i_vddh = i_vddh + C_LINE_F * slope;
      i_vddl = !vddl_on ? 0.0 : (biased ? I_VDDL_ON : I_VDDL_PD);
    end
  end

endmodule
