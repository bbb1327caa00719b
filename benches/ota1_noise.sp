ota1 input-referred noise 100 Hz to 39 kHz
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 1.65
rcm vcmsrc vcm 1k

* bias and trim dac at code 0, as in the macro
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias iref iota2 itrim 0 bias
riota2 vdd iota2 100k
vtrefp trefp 0 2.15
vtrefn trefn 0 1.15
xtrimref vdd 0 itrim trefp trefn 0 iunit trim_ref
xtrim vdd 0 iunit 0 0 0 0 0 0 trimp trimn trim_dac

* open loop in band, the inductors close a unity dc loop so the outputs stay at vcm
vid vid 0 dc 0 ac 1
einp dp vcm vid 0 0.5
einn dn vcm vid 0 -0.5
cinp dp inp 1
cinn dn inn 1
lfbp outn inp 1e9
lfbn outp inn 1e9

* the input chopper's closed switches, as xchin_sp and xchin_sn of the first
* network, in series with the inputs in either mode
xchp inp vdd inpc 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchn inn vdd innc 0 sg13_hv_nmos w=12u l=0.45u ng=1
xdut vdd 0 inpc innc outp outn vcm iref trimp trimn 0 ota1

xlp outp 0 cap_cmim w=20u l=20u
xln outn 0 cap_cmim w=20u l=20u

.control
op
noise v(outp,outn) vid dec 50 100 39k 1
let total = inoise_total*1e6
echo "noise_uv = $&total"
setplot noise1
let spot = inoise_spectrum[50]*1e9
echo "spot_1k_nv = $&spot"
wrdata noise_density.txt inoise_spectrum

* out to the third chopping harmonic, for the chopped estimate
noise v(outp,outn) vid dec 20 100 10meg 1
setplot noise3
wrdata noise_wide.txt inoise_spectrum
.endc
.end
