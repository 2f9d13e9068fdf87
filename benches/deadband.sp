Preamplifier settling at the end of each deadband, whole channel
.include spice/isoblank.spice
.include benches/channel_bench.spice

* the largest sense-line resistance that the datasheet allows
.param rsense=1k

.control
save v(xchannel.xpre.outp) v(xchannel.xpre.outn) v(xchannel.pass) v(xchannel.ph1) v(xchannel.hold)
save v(xchannel.xpre.cinp) v(xchannel.xpre.cinn)
tran 5n 90u
let preamp_out = v(xchannel.xpre.outp) - v(xchannel.xpre.outn)
let plates = v(xchannel.xpre.cinp) - v(xchannel.xpre.cinn)
meas tran t_hold when v(xchannel.hold)=0.9 fall=1
let t_settled_from = t_hold + 10e-6
let worst = 0
let worst_input = 0
let input_tau = 0
* two deadbands after ph1 rises and two after it falls, once the preamplifier has settled
foreach edge 1 2 3 4
  meas tran t_open when v(xchannel.pass)=0.9 rise=$edge td=$&t_settled_from
  meas tran v_open find preamp_out at=$&t_open
  meas tran t_next when v(xchannel.ph1)=0.9 cross=1 td=$&t_open
  let t_settled = t_next - 2e-9
  meas tran v_settled find preamp_out at=$&t_settled
  let error = abs(v_open - v_settled)
  if error > worst
    let worst = error
  end
  * What the input plates have left to settle, referred to the output by Cin/Cfb = 4, and its time
  * constant over the last 30 ns. The input pole sets the row where this is most of the error.
  let t_before = t_open - 30e-9
  meas tran d_before find plates at=$&t_before
  meas tran d_open find plates at=$&t_open
  meas tran d_settled find plates at=$&t_settled
  let left_open = abs(d_open - d_settled)
  let left_before = abs(d_before - d_settled)
  if 4 * left_open > worst_input
    let worst_input = 4 * left_open
    let input_tau = 0
    if left_before > left_open
      let input_tau = 30e-9 / ln(left_before / left_open)
    end
  end
end
let settle_error_mv = 1000 * worst
let step_mv = 1000 * abs(v_settled)
let input_error_mv = 1000 * worst_input
let input_tau_ns = 1e9 * input_tau
print settle_error_mv step_mv input_error_mv input_tau_ns
.endc
.end
