frolc_logic transistor-level short-window count
.include ../build/logic/frolc_logic.spice

* KLU and gear integration cut the run time of this all-digital deck
* by half against the default solver.
.option klu method=gear

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
csupply vdd 0 20p

* TESTER PINS
* TCLK rises at 10 ns and every 31.25 ns after, TRST_N releases between edges
vtclk tclk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 15.125n 31.25n)
rtclk tclk_source tclk 50
vtrst trst_source 0 pwl(0 0 83n 0 83.5n {vdd})
rtrst trst_source trst_n 50
vtshort tshort_source 0 {vdd}
rtshort tshort_source tshort 50

* DIVIDER AND COMPARATOR
* DIV16 at 151.5 MHz, started off the TCLK grid
vdiv div_source 0 pulse(0 {vdd} 3.3n 0.15n 0.15n 3.15n 6.6n)
rdiv div_source div16 200
vamp amp_source 0 0
ramp amp_source amp_low 200

xdut tclk trst_n tshort div16 amp_low done amplow
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ vdd 0 frolc_logic

* OUTPUT LOADS
cdone done 0 10f
camplow amplow 0 10f
ccount0 count0 0 10f
ccount1 count1 0 10f
ccount2 count2 0 10f
ccount3 count3 0 10f
ccount4 count4 0 10f
ccount5 count5 0 10f
ccount6 count6 0 10f
ccount7 count7 0 10f
ccount8 count8 0 10f
ccount9 count9 0 10f
ccount10 count10 0 10f
ccount11 count11 0 10f
ccount12 count12 0 10f

.control
set num_threads=1
save v(vdd) v(done) v(amplow) v(xdut.window)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12)
tran 0.1n 345n

* Crossing times come from vector minima rather than meas, whose own
* result lines would be read as figures. A time of 1 s or more means the
* event never happened.
let threshold = 0.5 * mean(v(vdd))
let after_end = 1

* DONE
let done_time = vecmin(time + after_end * (v(done) lt threshold))
if done_time lt after_end
  echo "done = 1"
else
  echo "done = 0"
  quit 1
end

* COUNT AND FLAG AFTER DONE
* Every bit must hold one level from DONE to the end of the run.
let before_done = 10 * (time lt (done_time + 2n))
let count = 0
let weight = 1
let unstable = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  let low_side = vecmax(v(count$bit) - before_done)
  let high_side = vecmin(v(count$bit) + before_done)
  if high_side gt threshold
    let count = count + weight
  else
    if low_side gt threshold
      let unstable = unstable + 1
    end
  end
  let weight = 2 * weight
end
if unstable gt 0
  echo "count moved after done"
  quit 1
end
echo "count = $&count"

let amplow_high = vecmin(v(amplow) + before_done)
let amplow_low = vecmax(v(amplow) - before_done)
if amplow_high gt threshold
  echo "amplow = 1"
else
  if amplow_low lt threshold
    echo "amplow = 0"
  else
    echo "amplow moved after done"
    quit 1
  end
end

* EDGES IN THE WINDOW
* DIV16 rising edges between the window register's own edges give the
* count that the counter must reach.
let open_time = vecmin(time + after_end * (v(xdut.window) lt threshold))
let close_time = vecmin(time + after_end * ((v(xdut.window) gt threshold) + (time lt open_time)))
if close_time lt after_end
  let div_cross = 3.3n + 0.075n
  let edges = floor((close_time - div_cross) / 6.6n) - floor((open_time - div_cross) / 6.6n)
  let count_error = count - edges
  echo "count_error = $&count_error"
else
  echo "window edges were not found"
  quit 1
end
.endc
.end
