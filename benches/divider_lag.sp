ramrail divider lag of FB and FBF behind a 10 mV step of VOUT
.param vout_from=1.2 vout_step=10m t_step=100n t_edge=1n t_stop=2u
.csparam step_at={t_step} step_size={vout_step} run_to={t_stop}

* CODES
* Three dividers, each at its own code with the tap tree's switches driven at VIN levels
* as from the level shifters, and each fed from its own source through 10 ohm so that
* none loads another.
.subckt divider_at_code OUT FB FBF VSS code=0
vsource SRC VSS pwl(0 {vout_from} {t_step} {vout_from} {t_step+t_edge} {vout_from+vout_step})
rsource SRC OUT 10
xdivider OUT VSS FB FBF C0_H C1_H C2_H C3_H C4_H C0_L C1_L C2_L C3_L C4_L ramrail_divider
cota FB VSS 0.2p   ; OTA input gate
cbuffer FBF VSS 0.15p   ; buffer input pairs
vh0 C0_H VSS {vdd*(floor(code/1) - 2*floor(code/2))}
vh1 C1_H VSS {vdd*(floor(code/2) - 2*floor(code/4))}
vh2 C2_H VSS {vdd*(floor(code/4) - 2*floor(code/8))}
vh3 C3_H VSS {vdd*(floor(code/8) - 2*floor(code/16))}
vh4 C4_H VSS {vdd*(floor(code/16) - 2*floor(code/32))}
vl0 C0_L VSS {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vl1 C1_L VSS {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vl2 C2_L VSS {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vl3 C3_L VSS {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vl4 C4_L VSS {vdd*(1 - floor(code/16) + 2*floor(code/32))}
.ends divider_at_code

x0 out0 fb0 fbf0 0 divider_at_code code=0
x16 out16 fb16 fbf16 0 divider_at_code code=16
x31 out31 fb31 fbf31 0 divider_at_code code=31
.include cells/ramrail_divider.sp
.option method=gear reltol=1e-4

.control
save v(out0) v(fb0) v(fbf0) v(out16) v(fb16) v(fbf16) v(out31) v(fb31) v(fbf31)
tran 0.1n $&run_to 0 1n

* LAGS
* Each tap's final change is its DC ratio times the step of VOUT, since no current
* leaves the divider at DC. The lag at 50% and 90% is the time that the tap takes to
* reach that share of its change, less the time that VOUT takes.
foreach code 0 16 31
  let vout_start = out{$code}[0]
  let vout_change = out{$code}[length(time) - 1] - vout_start
  foreach tap fb fbf
    let tap_start = {$tap}{$code}[0]
    let tap_end = {$tap}{$code}[length(time) - 1]
    let tap_followed = 0
    let tap_followed = (abs(vout_change - step_size) lt 0.1m) and (tap_start gt 0.1*vout_start) and (tap_start lt vout_start)
    if tap_followed
      let tap_change = tap_start*vout_change/vout_start
      let tap_followed = abs((tap_end - tap_start)/tap_change - 1) lt 0.01
    end
    if tap_followed eq 0
      echo "Error: $tap at code $code does not end within 1% of its share of the step of VOUT"
    end
    foreach share 50 90
      let figure_value = 1e30
      if tap_followed
        let vout_level = vout_start + vout_change*$share/100
        let tap_level = tap_start + tap_change*$share/100
        let vout_time = -1
        let tap_time = -1
        meas tran vout_time when v(out{$code})=$&vout_level cross=1
        meas tran tap_time when v({$tap}{$code})=$&tap_level cross=1
        if (vout_time gt 0) and (tap_time gt 0)
          let figure_value = (tap_time - vout_time)*1e9
        end
      end
      set figure_name = {$tap}_lag{$share}_code{$code}_ns
      .include benches/inc/figure.inc
    end
  end
end
.endc
.end
