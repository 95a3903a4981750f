* noise_segments: open-circuit noise of a chain of res_xhigh_po segments
* =============================================================================
* noise_segments.sp  Chain noise, template of tests/noise.test
* =============================================================================
* A current source without DC or AC signal drives the open end A of a chain
* whose other end is grounded, so v(A) carries the chain's open-circuit noise.

@HEADER@
.include @SOURCES@
@CHAIN@
I1  0  A  DC 0 AC 1

.control
set num_threads=1
op
noise v(A) I1 dec 20 1 200k
setplot noise1
let density_nv    = onoise_spectrum[60] * 1e9
let frequency_khz = frequency[60] / 1e3
echo "density_nv = $&density_nv"
echo "frequency_khz = $&frequency_khz"
setplot noise2
let total_uvrms = onoise_total * 1e6
echo "total_uvrms = $&total_uvrms"
.endc
.end
