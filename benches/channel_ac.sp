NOTAR channel ac: loss and delay of the RLGC board channel between matched terminations
* What it tests: the project's differential channel (channel/channel.sp, subcircuit channel),
*   driven by a 1 V differential source with 50 ohm a side and loaded by 50 ohm a side to ground
*   (matched 100 ohm differential at both ends). Differential S21 = 2 V(outp,outn) / V(source),
*   the source's differential open-circuit voltage. One analysis: ac, 10 MHz to 20 GHz,
*   100 points a decade.
* How it is run: with ROOT set to the project's root (the sign-off command puts the root in
*   for $ROOT itself). The deck reads the channel with its own .include, so the channel is NOT
*   to be passed as a cell file as well (it would be defined twice):
*     signoff sim signoff/notar.toml channel_ac --corner tt      (once the bench is listed there)
*     ROOT=<root> ngspice -b <root>/benches/channel_ac.sp        (in a scratch folder, no header)
*   A runner that puts a corner header (models, .temp, .param) after the title line works the
*   same way when ROOT is set in its environment; without ROOT, ngspice stops at the .include.
*   It writes channel_ac_loss.txt (frequency, loss in dB) into the run folder, for the plot made
*   by channel/fit_channel.py --plot.
* What passes: channel_loss_db (5 GHz) at least 7 dB (the specification's loss row); the design
*   window is 7.0 to 7.3 dB. Every measure must find its value: a missing one ends ngspice
*   with exit code 1 and an error line.
* Prints: channel_loss_db (5 GHz), channel_loss_10mhz_db, channel_loss_1ghz_db,
*   channel_loss_2g5_db, channel_loss_10ghz_db, channel_delay_ps (phase delay at 1 GHz),
*   channel_group_delay_ps (group delay at 1 GHz).
* The channel is a board model: it takes no corner parameter, so every corner prints the same.
* The bench source and loads are ideal elements at the bench's edge (50 ohm, not scaled with
* res_scale: they define the matched terminations).
.include $ROOT/channel/channel.sp

Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50
Xch inp inn outp outn 0 channel
Rlp outp 0 50
Rln outn 0 50

.control
ac dec 100 10meg 20g
let s21 = 2*(v(outp)-v(outn))
let loss = -db(s21)
let fr = real(frequency)
let phase = cph(s21)
let tpd_ps = -1e12*phase/(2*pi*fr)
let tgd_ps = -1e12*real(deriv(phase))/(2*pi)
meas ac channel_loss_db find loss at=5e9
meas ac channel_loss_10mhz_db find loss at=10e6
meas ac channel_loss_1ghz_db find loss at=1e9
meas ac channel_loss_2g5_db find loss at=2.5e9
meas ac channel_loss_10ghz_db find loss at=10e9
meas ac channel_delay_ps find tpd_ps at=1e9
meas ac channel_group_delay_ps find tgd_ps at=1e9
* a measure that found nothing leaves its name undefined: stop with exit code 1
set missing = 0
set val = "$&channel_loss_db"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_loss_db found nothing"
  set missing = 1
end
set val = "$&channel_loss_10mhz_db"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_loss_10mhz_db found nothing"
  set missing = 1
end
set val = "$&channel_loss_1ghz_db"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_loss_1ghz_db found nothing"
  set missing = 1
end
set val = "$&channel_loss_2g5_db"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_loss_2g5_db found nothing"
  set missing = 1
end
set val = "$&channel_loss_10ghz_db"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_loss_10ghz_db found nothing"
  set missing = 1
end
set val = "$&channel_delay_ps"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_delay_ps found nothing"
  set missing = 1
end
set val = "$&channel_group_delay_ps"
strcmp empty "$val" ""
if $empty = 0
  echo "error: measure channel_group_delay_ps found nothing"
  set missing = 1
end
if $missing = 1
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata channel_ac_loss.txt loss
.endc
.end
