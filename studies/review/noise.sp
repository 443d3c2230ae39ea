* hv nmos noise at 125 nA and at 1.4x width and current
.lib cornerMOShv.lib mos_tt
.temp 27

VGA ga 0 dc 0.5 ac 1
VDA da 0 1.65
XM1 da ga 0 0 sg13_hv_nmos w=24u l=3u ng=3
HA outa 0 VDA 1e6

VGB gb 0 dc 0.5 ac 1
VDB db 0 1.65
XM2 db gb 0 0 sg13_hv_nmos w=33.6u l=3u ng=4
HB outb 0 VDB 1e6

.control
set num_threads=1

* gate bias by Newton steps
* A feedback servo on the drain converged to a false point, so the gate voltage is solved from gm instead.
let a_gate = 0.5
let b_gate = 0.5
let step = 0
while step < 8
  alter VGA dc = a_gate
  alter VGB dc = b_gate
  op
  let a_gate = a_gate + (125n - @n.xm1.nsg13_hv_nmos[ids]) / @n.xm1.nsg13_hv_nmos[gm]
  let b_gate = b_gate + (175n - @n.xm2.nsg13_hv_nmos[ids]) / @n.xm2.nsg13_hv_nmos[gm]
  let step = step + 1
  destroy
end
alter VGA dc = a_gate
alter VGB dc = b_gate
op

* operating point figures
let a_id = @n.xm1.nsg13_hv_nmos[ids]
let a_gm = @n.xm1.nsg13_hv_nmos[gm]
let a_sid = @n.xm1.nsg13_hv_nmos[sid]
let a_sfl = @n.xm1.nsg13_hv_nmos[sfl]
let a_fknee = @n.xm1.nsg13_hv_nmos[fknee]
let a_white = sqrt(a_sid) / a_gm * 1e9
let b_id = @n.xm2.nsg13_hv_nmos[ids]
let b_gm = @n.xm2.nsg13_hv_nmos[gm]
let b_sid = @n.xm2.nsg13_hv_nmos[sid]
let b_sfl = @n.xm2.nsg13_hv_nmos[sfl]
let b_fknee = @n.xm2.nsg13_hv_nmos[fknee]
let b_white = sqrt(b_sid) / b_gm * 1e9
let gm_ratio = b_gm / a_gm
let sid_ratio = b_sid / a_sid
let white_ratio = b_white / a_white

echo "w24_vgs = $&a_gate"
echo "w24_id = $&a_id"
echo "w24_gm = $&a_gm"
echo "w24_sid = $&a_sid"
echo "w24_sfl = $&a_sfl"
echo "w24_fknee = $&a_fknee"
echo "w24_white_nv = $&a_white"
echo "w33.6_vgs = $&b_gate"
echo "w33.6_id = $&b_id"
echo "w33.6_gm = $&b_gm"
echo "w33.6_sid = $&b_sid"
echo "w33.6_sfl = $&b_sfl"
echo "w33.6_fknee = $&b_fknee"
echo "w33.6_white_nv = $&b_white"
echo "gm_ratio = $&gm_ratio"
echo "sid_ratio = $&sid_ratio"
echo "white_ratio = $&white_ratio"

* input-referred spectra
noise v(outa) VGA dec 20 10 100k
setplot noise1
let a_10k = inoise_spectrum[60] * 1e9
let a_100k = inoise_spectrum[80] * 1e9
let frequency_10k = real(frequency[60])
echo "noise_freq = $&frequency_10k"
echo "w24_input_10k_nv = $&a_10k"
echo "w24_input_100k_nv = $&a_100k"
set a_total = "$&a_10k"

noise v(outb) VGB dec 20 10 100k
setplot noise3
let b_10k = inoise_spectrum[60] * 1e9
let b_100k = inoise_spectrum[80] * 1e9
echo "w33.6_input_10k_nv = $&b_10k"
echo "w33.6_input_100k_nv = $&b_100k"
let total_ratio = b_10k / $a_total
echo "input_10k_ratio = $&total_ratio"
.endc
.end
