Laurel-Balance reset released in each sub-phase
.include benches/fixture.spice

* The clock starts in sub-phase a at 1 us. rst_n is released in mid p at
* 1.75 us, mid c, mid i, and mid a at 3.25 us, all after the presets open.
.param xval=0.4 stray=1 hold={(1 + xval)/2} release=1.75u
vx x 0 {xval}
vclock clk_source 0 pulse(0 {vdd_logic} 1u 1n 1n 499n 1u)
rclock clk_source clk 200
vreset rst_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd_logic})
rreset rst_source rst_n 200

.control
set num_threads=1
set filetype=binary

* run each release for at least 12 samples past its first a
let index = 1
foreach case p c i a
  let release_time = 1.25e-6 + 0.5e-6*index
  alterparam release=$&release_time
  reset
  tran 10n 28.1u uic
  write release_{$case}.raw
  destroy all
  let index = index + 1
end
rusage time
.endc
.end
