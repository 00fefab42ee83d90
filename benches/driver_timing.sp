driver latch window and clock delay
* dac_clock drives the latch clock of one driver through the wire of dac_core. The other 40
* latch clocks of the array load the wire as a capacitor that holds 40 times the charge that the
* measured driver's clock pin draws on a falling edge, measured here first. The clock delay runs
* from the CLK pin to the falling edge of the latch clock, and setup and hold are the data times at
* the driver's D pin, against that edge, at which both switches still move within 10% of their
* delay for early data.

* driver with the switches of dac_cell_msb and the gate wire of dac_core
* The switches steer a unit's 64 uA from their common node to the outputs near AVDD, so their gates
* load the driver as in the array.
.subckt driver_slot D EN CLK SWP SWN DVDD DVSS OUT
Xdriver D EN CLK SWP SWN DVDD DVSS dac_driver
Cswp SWP DVSS 10f
Cswn SWN DVSS 10f
XSP OUT SWP COMMON DVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN OUT SWN COMMON DVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
ICELL COMMON DVSS 64u
.ends

* supplies
VDVDD dvdd 0 {vdd}
VCKEN cken 0 {vdd}
VOUT out 0 {vdd - 0.1}

* clock pin at 100 MHz, the latch edge under test near 16 ns
VCLK clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* clock tree, its wire and the other latch clocks, their load set below
Xclock clk cken cko_tree dvdd 0 dac_clock
Rcko_wire cko_tree cko 20
Ccko_wire cko 0 150f
CLATCHES cko 0 1f

* measured driver, its data edge set below
VD d 0 pwl(0 0 20n 0)
VCKPIN cko cko_pin 0
Xslot d dvdd cko_pin swp swn dvdd 0 out driver_slot

.control
set num_threads=1
save v(dvdd) v(clk) v(cko) v(swp) v(swn) i(vckpin)

* load of the other 40 latch clocks
* The second pass measures the charge with the load in place, so the edge has its final slope.
repeat 2
  tran 50p 20n
  let supply = v(dvdd)[0]
  let half = supply / 2
  let index = vector(length(time))
  let latch = supply - v(cko)
  let hit = (latch gt half) * (time gt 15e-9)
  let first = vecmin(hit * index + (1 - hit) * 1e9)
  let edge = time[first - 1] + (half - latch[first - 1]) * (time[first] - time[first - 1]) / (latch[first] - latch[first - 1])
  let charge = integ(i(vckpin))
  let after = time gt edge + 1.5e-9
  let stop = vecmin(after * index + (1 - after) * 1e9)
  let after = time gt edge - 1.5e-9
  let start = vecmin(after * index + (1 - after) * 1e9)
  let load = 40 * abs(charge[stop] - charge[start]) / supply
  echo "driver_timing: latch clock load $&load F"
  alter clatches = $&load
end

* latch edge under test and the clock delay to it
tran 50p 20n
let supply = v(dvdd)[0]
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
let index = vector(length(time))
let pin = supply - v(clk)
let hit = (pin gt half) * (time gt 15e-9)
let first = vecmin(hit * index + (1 - hit) * 1e9)
let pin_edge = time[first - 1] + (half - pin[first - 1]) * (time[first] - time[first - 1]) / (pin[first] - pin[first - 1])
let latch = supply - v(cko)
let hit = (latch gt half) * (time gt 15e-9)
let first = vecmin(hit * index + (1 - hit) * 1e9)
let edge = time[first - 1] + (half - latch[first - 1]) * (time[first] - time[first - 1]) / (latch[first] - latch[first - 1])
set edge = "$&edge"
echo "clock $&pin_edge $edge" > driver_timing.txt

* each test in both data directions
* Test 0 moves the data edge before the latch edge (setup) and test 1 moves the return of the data
* after it (hold). A test runs once with early data for the reference delay, once at each end of
* its range, and then halves the range nine times. Every run is written to driver_timing.txt,
* from which driver_timing_post.py judges the runs and prints the figures. Data edges take
* 200 ps, like a standard cell driving the wire to a driver, and are placed by their midpoints.
foreach kind 0 1
foreach rising 1 0
  set low = -0.5e-9
  if $kind = 1
    set low = -1.5e-9
  end
  set high = 1.5e-9
  let old = $supply * (1 - $rising)
  let new = $supply * $rising
  set old = "$&old"
  set new = "$&new"
  set step = 0
  repeat 12

    * data edges of this run
    set offset = 3e-9
    if $step = 1
      set offset = $low
    end
    if $step = 2
      set offset = $high
    end
    if $step > 2
      let middle = ($low + $high) / 2
      set offset = "$&middle"
    end
    if $kind = 0
      let change = $edge - $offset - 100e-12
      let back = 40e-9
    else
      let change = $edge - 2e-9 - 100e-12
      let back = $edge + $offset - 100e-12
    end
    let change_end = change + 200e-12
    let back_end = back + 200e-12
    alter @vd[pwl] = [ 0 $old $&change $old $&change_end $new $&back $new $&back_end $old ]
    tran 50p 20n

    * switch moment, the later of the two switches crossing half the supply
    let index = vector(length(time))
    let last = length(time) - 1
    let positive = $rising * v(swp) + (1 - $rising) * ($supply - v(swp))
    let negative = $rising * ($supply - v(swn)) + (1 - $rising) * v(swn)
    let hit = (positive gt $half) * (time gt $edge - 1e-9)
    let first_positive = vecmin(hit * index + (1 - hit) * 1e9)
    let hit = (negative gt $half) * (time gt $edge - 1e-9)
    let first_negative = vecmin(hit * index + (1 - hit) * 1e9)
    let moved = (first_positive lt 1e8) * (first_negative lt 1e8)
    let moved = moved * (positive[last] gt $half) * (negative[last] gt $half)
    let delay = 1
    if moved > 0.5
      let first = first_positive
      let cross_positive = time[first - 1] + ($half - positive[first - 1]) * (time[first] - time[first - 1]) / (positive[first] - positive[first - 1])
      let first = first_negative
      let cross_negative = time[first - 1] + ($half - negative[first - 1]) * (time[first] - time[first - 1]) / (negative[first] - negative[first - 1])
      let later = cross_positive + (cross_negative - cross_positive) * (cross_negative gt cross_positive)
      let delay = later - $edge
    end
    echo "run $kind $rising $step $offset $&moved $&delay" >> driver_timing.txt

    * next step of the search, by the rule that the post script applies
    if $step = 0
      let reference = delay
      set reference = "$&reference"
    end
    if $step > 2
      let pass = moved * (delay le 1.1 * $reference)
      if pass > 0.5
        set high = $offset
      else
        set low = $offset
      end
    end
    let next = $step + 1
    set step = "$&next"
    destroy
  end
end
end
.endc
.end
