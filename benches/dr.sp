* dr: THD at 1 kHz over a ladder of amplitudes, then output noise from .noise
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin dc 0 ac 1 sin(0 1u 1k)

.include mid_code.inc

* output current as a voltage for .noise, 1 V per A
hsense nsense 0 vload 1
rsense nsense 0 1meg

* Amplitudes past clipping need the tighter truncation error limit, or the time
* step collapses.
.option trtol=1

.control
set wr_singlescale
set wr_vecnames

* THD ladder; k is made before any analysis, so it lives in the const plot
set amps = ( 1.0u 1.5u 2.0u 2.4u 2.7u 2.9u 3.1u 3.3u )
echo "" > dr_amps.txt
let k = 0
foreach amp $amps
  alter @iin_src[sin] = [ 0 $amp 1k ]
  tran 1u 7m 0 2u
  echo $amp >> dr_amps.txt
  let iout = i(vload)
  set record = dr_a{$&k}.txt
  wrdata $record iout
  let k = k + 1
end

* output noise; the current plot is then the integrated one, the spectra the one before
noise v(nsense) iin_src dec 10 100 10k 1
print all > dr_contributors.txt
setplot previous
wrdata dr_noise.txt onoise_spectrum
.endc
.end
