Difference amplifier loop gain, dark and full-scale operating points
.include ../cells/weicds_diffamp.spice

* Bias current follows the reference's corner spread (0.65x slow, 1.6x fast), read from the supply.
.param ibias = {vdd < 3.15 ? 6.5u : (vdd > 3.45 ? 16u : 10u)}

* supplies
vbias vbias 0 {vdd}
vdda vdda 0 {vdd}

* bias
ibn vbias vbn {ibias}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibp vbp 0 {ibias}
xmbp vbp vbp vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* buses, follower output impedance
vrst rst_drive 0 1.6
rrst rst_drive bus_rst 500
crst bus_rst 0 3p
vsig sig_drive 0 dc 1.6 ac 0
rsig sig_drive bus_sig 500
csig bus_sig 0 3p

* reference
vref ref_drive 0 2.0
rref ref_drive vref_out 100

* The loop is broken between the OTA output and vout by a Middlebrook probe. The rest
* copies weicds_diffamp, including its wire estimate.
xota vdda 0 vbn inp inn ota_out weicds_diffamp_ota
vprobe vout ota_out dc 0 ac 0
iprobe 0 vout dc 0 ac 0
xnetwork 0 bus_rst bus_sig vref_out vout inp inn weicds_diffamp_network
cwire_vout vout 0 30f

* load
cload vout 0 2p

.control
set noaskquit
op
let diffamp_idd_ua = -i(vdda)*1e6
print diffamp_idd_ua

* loop gain at the dark and full-scale levels of bus_sig
* Worst values are kept in variables because each analysis opens a new plot.
set pm_worst = 1000
set ugf_worst = 1e6
set gain_worst = 1000
foreach level 1.6 2.6
  alter vsig dc = $level

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 2g
  let tv = -v(ota_out)/v(vout)
  set vplot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 2g
  let ti = i(vprobe)/(1 - i(vprobe))
  let tvc = {$vplot}.tv
  * Middlebrook's combination of the voltage and current ratios, exact with loading on both sides
  let t = (tvc*ti - 1)/(tvc + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac loop_ugf_hz when tdb=0 fall=1
  meas ac loop_phase_deg find tph at=loop_ugf_hz
  let pm = 180 + loop_phase_deg
  let ugf = loop_ugf_hz/1e6
  let gain = tdb[0]
  if pm < $pm_worst
    set pm_worst = $&pm
  end
  if ugf < $ugf_worst
    set ugf_worst = $&ugf
  end
  if gain < $gain_worst
    set gain_worst = $&gain
  end
end
let diffamp_pm_deg = $pm_worst
let diffamp_ugf_mhz = $ugf_worst
let diffamp_dc_gain_db = $gain_worst
print diffamp_pm_deg diffamp_ugf_mhz diffamp_dc_gain_db

* output noise at the dark level, over 1 kHz to 1 GHz and within the 35 ns noise bandwidth
alter vsig dc = 1.6
alter @vsig[acmag] = 1
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
noise v(vout) vsig dec 20 1k 1g
let diffamp_noise_uv = onoise_total*1e6
print diffamp_noise_uv
noise v(vout) vsig dec 20 1k 7.1meg
let diffamp_noise_inband_uv = onoise_total*1e6
print diffamp_noise_inband_uv
.endc
.end
