* thd: harmonic distortion of baseband_amp as a unity-gain follower, 0.5 V peak at 4 kHz
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} sin({vdd/2} 0.5 4k)
CLOAD out 0 {cload}

.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
op

* One period to settle, then two analysed on a grid of 4096 points that ends one step
* short of the second period's end, so the FFT needs no padding and its bins fall on
* the harmonics
tran 122.0703125n 749.8779296875u 250u
set nfreqs = 10
set fourgridsize = 2048
fourier 4k v(out)
let thd_pct = thd11
echo "thd_pct = $&thd_pct"

* Harmonics 2 to 9 of the same waveform from an FFT, as fourier sums them
linearize v(out)
set specwindow = none
fft v(out)
let spectrum = mag(v(out))
let bins = length(spectrum)
if bins ne 2049
  echo "error: the FFT has $&bins bins, not the 2049 of an unpadded grid"
else
  let harmonics = 0
  let order = 2
  while order le 9
    let harmonics = harmonics + spectrum[2 * order] ^ 2
    let order = order + 1
  end
  let thd_fft_pct = 100 * sqrt(harmonics) / spectrum[2]
  echo "thd_fft_pct = $&thd_fft_pct"
end
.endc
.end
