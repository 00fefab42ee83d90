comparator consistency and headroom
.include ../spice/dac_core.spice

* supplies
VDD AVDD 0 {vdd}
VSS AVSS 0 0

* reference current
IREF AVDD IREF 64u
RREF AVDD IREF 10meg

* blocks
XBIAS IREF IREP VBN VBC VBNL VBCL VBPC VTAIL AVDD AVSSM AVSSL AVSSB dac_bias
XARRAY VBN VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWP19 SWP20 SWP21 SWP22 SWP23 SWP24 SWP25 SWP26 SWP27 SWP28 SWP29 SWP30 SWP31 SWP32 SWP33 SWP34 SWP35 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 SWN19 SWN20 SWN21 SWN22 SWN23 SWN24 SWN25 SWN26 SWN27 SWN28 SWN29 SWN30 SWN31 SWN32 SWN33 SWN34 SWN35 CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 CA10 CA11 CA12 CA13 CA14 CA15 CA16 CA17 CA18 CA19 CA20 CA21 CA22 CA23 CA24 CA25 CA26 CA27 CA28 CA29 CA30 CA31 CA32 CA33 CA34 CA35 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15 CB16 CB17 CB18 CB19 CB20 CB21 CB22 CB23 CB24 CB25 CB26 CB27 CB28 CB29 CB30 CB31 CB32 CB33 CB34 CB35 OUTP OUTN CALAA CALBA IREP AVDD AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSSM dac_msb_array
XGROUND AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSSM AVSSL AVSSB AVSS dac_ground
XCMP CALA CALB CLK RST CHOP PD Q QB VBPC VTAIL AVDD AVSS dac_comparator

* line ammeters
* Zero-volt sources read the cells on each line. In the headroom ramp VAMA also pulls the
* array side of CALA below the comparator side.
VAMA CALA CALAA PWL(0 0 1 0)
VAMB CALB CALBA 0

* difference trim
IINJA CALA AVSS 0
IINJB CALB AVSS 0

* output and decision loads
RLP AVDD OUTP 50
CLP OUTP AVSS 2p
RLN AVDD OUTN 50
CLN OUTN AVSS 2p
CQ Q AVSS 5f
CQB QB AVSS 5f

* comparator controls
* Each decision starts from an operating point in reset, so reset is released at 20 ns and the
* rest follows the decision timing, CHOP high from 125 ns to 375 ns after the release and CLK
* rising at 500 ns.
VRST RSTS AVSS PWL(0 {vdd} 20n {vdd} 20.1n 0)
RRST RSTS RST 500
VCHOP CHOPS AVSS PWL(0 0 145.1n 0 145.2n {vdd} 395.1n {vdd} 395.2n 0)
RCHOP CHOPS CHOP 500
VCLK CLKS AVSS PWL(0 0 520.1n 0 520.2n {vdd})
RCLK CLKS CLK 500
VPD PDS AVSS 0
RPD PDS PD 500

* output switches in the ranking state
* Every cell not under comparison is enabled with D low, so it conducts into OUTN through
* its load as it does while the search ranks. The pair under comparison has both switches off.
VOFF OFF AVSS 0
VON ON AVSS {vdd}
VUSWN USWN AVSS 0
VGSWN GSWN AVSS {vdd}
RSWP0 OFF SWP0 500
RSWN0 USWN SWN0 500
RSWP1 OFF SWP1 500
RSWN1 USWN SWN1 500
RSWP2 OFF SWP2 500
RSWN2 ON SWN2 500
RSWP3 OFF SWP3 500
RSWN3 ON SWN3 500
RSWP4 OFF SWP4 500
RSWN4 GSWN SWN4 500
RSWP5 OFF SWP5 500
RSWN5 GSWN SWN5 500
RSWP6 OFF SWP6 500
RSWN6 GSWN SWN6 500
RSWP7 OFF SWP7 500
RSWN7 GSWN SWN7 500
RSWP8 OFF SWP8 500
RSWN8 GSWN SWN8 500
RSWP9 OFF SWP9 500
RSWN9 GSWN SWN9 500
RSWP10 OFF SWP10 500
RSWN10 GSWN SWN10 500
RSWP11 OFF SWP11 500
RSWN11 GSWN SWN11 500
RSWP12 OFF SWP12 500
RSWN12 GSWN SWN12 500
RSWP13 OFF SWP13 500
RSWN13 GSWN SWN13 500
RSWP14 OFF SWP14 500
RSWN14 GSWN SWN14 500
RSWP15 OFF SWP15 500
RSWN15 GSWN SWN15 500
RSWP16 OFF SWP16 500
RSWN16 GSWN SWN16 500
RSWP17 OFF SWP17 500
RSWN17 GSWN SWN17 500
RSWP18 OFF SWP18 500
RSWN18 GSWN SWN18 500
RSWP19 OFF SWP19 500
RSWN19 GSWN SWN19 500
RSWP20 OFF SWP20 500
RSWN20 ON SWN20 500
RSWP21 OFF SWP21 500
RSWN21 ON SWN21 500
RSWP22 OFF SWP22 500
RSWN22 ON SWN22 500
RSWP23 OFF SWP23 500
RSWN23 ON SWN23 500
RSWP24 OFF SWP24 500
RSWN24 ON SWN24 500
RSWP25 OFF SWP25 500
RSWN25 ON SWN25 500
RSWP26 OFF SWP26 500
RSWN26 ON SWN26 500
RSWP27 OFF SWP27 500
RSWN27 ON SWN27 500
RSWP28 OFF SWP28 500
RSWN28 ON SWN28 500
RSWP29 OFF SWP29 500
RSWN29 ON SWN29 500
RSWP30 OFF SWP30 500
RSWN30 ON SWN30 500
RSWP31 OFF SWP31 500
RSWN31 ON SWN31 500
RSWP32 OFF SWP32 500
RSWN32 ON SWN32 500
RSWP33 OFF SWP33 500
RSWN33 ON SWN33 500
RSWP34 OFF SWP34 500
RSWN34 ON SWN34 500
RSWP35 OFF SWP35 500
RSWN35 ON SWN35 500

* routing switches
* Cell 0 is compared with cell 1 as one unit, cells 4 to 11 with cells 12 to 19 as eight.
VUACA UACA AVSS 0
VUACB UACB AVSS 0
VUBCA UBCA AVSS 0
VUBCB UBCB AVSS 0
VGACA GACA AVSS 0
VGACB GACB AVSS 0
VGBCA GBCA AVSS 0
VGBCB GBCB AVSS 0
RCA0 UACA CA0 500
RCB0 UACB CB0 500
RCA1 UBCA CA1 500
RCB1 UBCB CB1 500
RCA2 OFF CA2 500
RCB2 OFF CB2 500
RCA3 OFF CA3 500
RCB3 OFF CB3 500
RCA4 GACA CA4 500
RCB4 GACB CB4 500
RCA5 GACA CA5 500
RCB5 GACB CB5 500
RCA6 GACA CA6 500
RCB6 GACB CB6 500
RCA7 GACA CA7 500
RCB7 GACB CB7 500
RCA8 GACA CA8 500
RCB8 GACB CB8 500
RCA9 GACA CA9 500
RCB9 GACB CB9 500
RCA10 GACA CA10 500
RCB10 GACB CB10 500
RCA11 GACA CA11 500
RCB11 GACB CB11 500
RCA12 GBCA CA12 500
RCB12 GBCB CB12 500
RCA13 GBCA CA13 500
RCB13 GBCB CB13 500
RCA14 GBCA CA14 500
RCB14 GBCB CB14 500
RCA15 GBCA CA15 500
RCB15 GBCB CB15 500
RCA16 GBCA CA16 500
RCB16 GBCB CB16 500
RCA17 GBCA CA17 500
RCB17 GBCB CB17 500
RCA18 GBCA CA18 500
RCB18 GBCB CB18 500
RCA19 GBCA CA19 500
RCB19 GBCB CB19 500
RCA20 OFF CA20 500
RCB20 OFF CB20 500
RCA21 OFF CA21 500
RCB21 OFF CB21 500
RCA22 OFF CA22 500
RCB22 OFF CB22 500
RCA23 OFF CA23 500
RCB23 OFF CB23 500
RCA24 OFF CA24 500
RCB24 OFF CB24 500
RCA25 OFF CA25 500
RCB25 OFF CB25 500
RCA26 OFF CA26 500
RCB26 OFF CB26 500
RCA27 OFF CA27 500
RCB27 OFF CB27 500
RCA28 OFF CA28 500
RCB28 OFF CB28 500
RCA29 OFF CA29 500
RCB29 OFF CB29 500
RCA30 OFF CA30 500
RCB30 OFF CB30 500
RCA31 OFF CA31 500
RCB31 OFF CB31 500
RCA32 OFF CA32 500
RCB32 OFF CB32 500
RCA33 OFF CA33 500
RCB33 OFF CB33 500
RCA34 OFF CA34 500
RCB34 OFF CB34 500
RCA35 OFF CA35 500
RCB35 OFF CB35 500

* convergence aids
* Newton stalls on the mirror and the preamp from a zero start, so each operating point starts
* from a guess that follows the corner through vdd. A 1 Tohm shunt on every node holds the
* floating drains of the unselected cells.
.option rshunt=1e12
.nodeset v(cala)={3*vdd-4.3} v(calb)={3*vdd-4.3} v(calaa)={3*vdd-4.3} v(calba)={3*vdd-4.3}
+ v(xcmp.d1)={vdd-0.25} v(xcmp.d2)={vdd-0.25} v(xcmp.e1)={3*vdd-4.3} v(xcmp.e2)={3*vdd-4.3}
+ v(xcmp.vc)={3*vdd-5.1} v(xcmp.tail)={3*vdd-4.9} v(xcmp.pan)={vdd-0.5} v(xcmp.pap)={vdd-0.5}

* the corner's supply, which the control script takes as its logic high level
.csparam supply={vdd}

.control
set num_threads=1

* step ceiling of a decision
* Truncation error holds every step of a decision below 100 ns, so the points fall at the
* edges, and a lower ceiling only adds points in the quiet stretches between them.
set tstep = 10n
set tmax = 100n
save v(q) v(calaa) v(cala) v(calb) v(xcmp.e1) v(xcmp.e2) vama#branch vamb#branch
save @m.xcmp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcmp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcmp.xc1a.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xc1a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcmp.xc1b.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xc1b.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcmp.xc2a.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xc2a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcmp.xc2b.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xc2b.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcmp.xfsk.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xfsk.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp.xfsp.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xfsp.msky130_fd_pr__nfet_01v8[vdsat]

* logic high level, the supply of the corner
set vhi = "$&supply"

echo "size order target_a diff_a inject_cala inject_calb q_v d cala_min_v" > decisions.txt

* Each size starts with the cells in reset, A on the diode side and no trim. The headroom
* ramp of that size starts from this operating point, so its first point gives the margins
* of the first chop phase and the cells' difference in order 1. The second phase takes one
* more operating point with CHOP held high after every decision.
set worst_mirror = 10
set worst_cascode = 10
set worst_follower = 10
set worst_chopper = 10
foreach phase 0 1
  if $phase = 1
    alter @vchop[pwl] = [ 0 $vhi 1 $vhi ]
  end
  foreach size 1 8
    if $size = 1
      set grp = u
      set mag = 5e-7
    else
      set grp = g
      set mag = 2e-6
    end
    if $size = 1
      alter vuswn dc=0
      alter vgswn dc=$vhi
    else
      alter vuswn dc=$vhi
      alter vgswn dc=0
    end

    * the pair in reset in order 1
    alter vuaca dc=0
    alter vuacb dc=0
    alter vubca dc=0
    alter vubcb dc=0
    alter vgaca dc=0
    alter vgacb dc=0
    alter vgbca dc=0
    alter vgbcb dc=0
    alter v{$grp}aca dc=$vhi
    alter v{$grp}bcb dc=$vhi
    alter iinja dc=0
    alter iinjb dc=0

    * headroom, with the array side of CALA pulled down until the cells lose current
    * A slow ramp replaces a dc sweep, whose points each fall back to gmin stepping once the
    * cells leave saturation. At 20 mV/us the line capacitance adds about 10 nA to the current
    * read. The controls then return to the decision timing.
    if $phase = 0
      set first = "[0]"
      alter @vrst[pwl] = [ 0 $vhi 1 $vhi ]
      alter @vchop[pwl] = [ 0 0 1 0 ]
      alter @vclk[pwl] = [ 0 0 1 0 ]
      alter @vama[pwl] = [ 0 0 50e-6 1 ]
      tran 1u 50u
      wrdata headroom_{$size}.txt v(calaa) vama#branch
      alter @vrst[pwl] = [ 0 $vhi 20e-9 $vhi 20.1e-9 0 ]
      alter @vchop[pwl] = [ 0 0 145.1e-9 0 145.2e-9 $vhi 395.1e-9 $vhi 395.2e-9 0 ]
      alter @vclk[pwl] = [ 0 0 520.1e-9 0 520.2e-9 $vhi ]
      alter @vama[pwl] = [ 0 0 1 0 ]
    else
      set first = ""
      op
    end

    * saturation margins, |Vds| less |Vdsat|, at the operating point
    * The chopper margin is 100 mV less the largest drop across a closed chopper switch, so a
    * row at 50 mV holds each closed switch to a drop of 50 mV. Each device quantity is read
    * through v(), which takes the saved vector, because a bare @ name asks the device for its
    * value at the last point of the ramp. The ramp's operating point is its first point, and
    * an op plot holds one point, which ngspice refuses to index.
    let mirror = vector(2)
    let mirror[0] = abs(v(@m.xcmp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]){$first}) - abs(v(@m.xcmp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]){$first})
    let mirror[1] = abs(v(@m.xcmp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]){$first}) - abs(v(@m.xcmp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]){$first})
    let cascode = vector(4)
    let cascode[0] = abs(v(@m.xcmp.xc1a.msky130_fd_pr__pfet_01v8[vds]){$first}) - abs(v(@m.xcmp.xc1a.msky130_fd_pr__pfet_01v8[vdsat]){$first})
    let cascode[1] = abs(v(@m.xcmp.xc1b.msky130_fd_pr__pfet_01v8[vds]){$first}) - abs(v(@m.xcmp.xc1b.msky130_fd_pr__pfet_01v8[vdsat]){$first})
    let cascode[2] = abs(v(@m.xcmp.xc2a.msky130_fd_pr__pfet_01v8[vds]){$first}) - abs(v(@m.xcmp.xc2a.msky130_fd_pr__pfet_01v8[vdsat]){$first})
    let cascode[3] = abs(v(@m.xcmp.xc2b.msky130_fd_pr__pfet_01v8[vds]){$first}) - abs(v(@m.xcmp.xc2b.msky130_fd_pr__pfet_01v8[vdsat]){$first})
    let follower = vector(2)
    let follower[0] = abs(v(@m.xcmp.xfsk.msky130_fd_pr__nfet_01v8[vds]){$first}) - abs(v(@m.xcmp.xfsk.msky130_fd_pr__nfet_01v8[vdsat]){$first})
    let follower[1] = abs(v(@m.xcmp.xfsp.msky130_fd_pr__nfet_01v8[vds]){$first}) - abs(v(@m.xcmp.xfsp.msky130_fd_pr__nfet_01v8[vdsat]){$first})

    * CHOP low closes E1 to CALA and E2 to CALB, CHOP high the crossed pair
    let drop = vector(2)
    let drop[0] = abs(v(xcmp.e1){$first} - v(cala){$first}) * (1 - $phase) + abs(v(xcmp.e1){$first} - v(calb){$first}) * $phase
    let drop[1] = abs(v(xcmp.e2){$first} - v(calb){$first}) * (1 - $phase) + abs(v(xcmp.e2){$first} - v(cala){$first}) * $phase
    let chopper = 0.1 - vecmax(drop)
    let mirror = vecmin(mirror)
    let cascode = vecmin(cascode)
    let follower = vecmin(follower)
    echo "margins at size $size phase $phase: mirror $&mirror cascode $&cascode follower $&follower chopper $&chopper V"

    * keep the worst of each
    let worst = $worst_mirror - ($worst_mirror - mirror) * (mirror lt $worst_mirror)
    set worst_mirror = "$&worst"
    let worst = $worst_cascode - ($worst_cascode - cascode) * (cascode lt $worst_cascode)
    set worst_cascode = "$&worst"
    let worst = $worst_follower - ($worst_follower - follower) * (follower lt $worst_follower)
    set worst_follower = "$&worst"
    let worst = $worst_chopper - ($worst_chopper - chopper) * (chopper lt $worst_chopper)
    set worst_chopper = "$&worst"

    * a pair at plus and minus the target in both orders, in the first phase only
    if $phase = 0
      let diff = vama#branch{$first} - vamb#branch{$first}
      set diff1 = "$&diff"
      set step = 0
      repeat 4
        let next = $step + 1
        set step = "$&next"
        if $step <= 2
          set order = 1
        else
          set order = 2
        end
        if $step = 1 | $step = 3
          set target = $mag
        else
          set target = -$mag
        end

        * route the pair, A on the diode side in order 1
        alter vuaca dc=0
        alter vuacb dc=0
        alter vubca dc=0
        alter vubcb dc=0
        alter vgaca dc=0
        alter vgacb dc=0
        alter vgbca dc=0
        alter vgbcb dc=0
        if $order = 1
          alter v{$grp}aca dc=$vhi
          alter v{$grp}bcb dc=$vhi
        else
          alter v{$grp}acb dc=$vhi
          alter v{$grp}bca dc=$vhi
        end

        * measure the cells in order 2 with the lines held equal by reset
        if $step = 3
          alter iinja dc=0
          alter iinjb dc=0
          op
          let diff = vamb#branch - vama#branch
          set diff2 = "$&diff"
        end
        if $order = 1
          set diff = $diff1
        else
          set diff = $diff2
        end

        * trim the difference on the line that must grow
        let gap = $target - $diff
        let amount = abs(gap)
        set amount = "$&amount"
        set inja = 0
        set injb = 0
        let ontoa = ((gap gt 0) and ($order eq 1)) or ((gap le 0) and ($order eq 2))
        if ontoa
          set inja = $amount
        else
          set injb = $amount
        end
        alter iinja dc=$inja
        alter iinjb dc=$injb

        * one decision from the release of reset to the latch
        tran $tstep 530n 0 $tmax
        let qv = v(q)[length(v(q)) - 1]
        let larger = qv gt $vhi / 2
        let cmin = vecmin(v(calaa))
        echo "$size $order $target $diff $inja $injb $&qv $&larger $&cmin" >> decisions.txt
      end
    end
  end
end
let mirror_mv = $worst_mirror * 1e3
let cascode_mv = $worst_cascode * 1e3
let follower_mv = $worst_follower * 1e3
let chopper_mv = $worst_chopper * 1e3
echo "margin_mirror_mv = $&mirror_mv"
echo "margin_cascode_mv = $&cascode_mv"
echo "margin_follower_mv = $&follower_mv"
echo "margin_chopper_mv = $&chopper_mv"
.endc

.end
