liavga ac: gain at 1 MHz for codes 0 to 4, steps and bandwidth
.include fixture.inc

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

Vdd vdd 0 {vdd}
Vsourcep sp 0 dc {vicm} ac 0.5
Vsourcen sn 0 dc {vicm} ac -0.5
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Ven en_source 0 {vdd}
.csparam supply={vdd}

* CODES
* The mismatch rows read the 1 MHz gain of codes 0 and 4 only, and set end_codes to solve
* just those two at that one frequency.
.param end_codes=0
.csparam end_codes={end_codes}

.control
set num_threads=1
set gt_ok = 0
set codes = ( 0 1 2 3 4 )
if end_codes = 1
  set codes = ( 0 4 )
end
foreach code $codes

  * CODE PINS
  * Set by alter, which keeps the parsed circuit, where alterparam and reset would read
  * the whole netlist again for each code.
  let level0 = supply * ($code % 2)
  let level1 = supply * (floor($code / 2) % 2)
  let level2 = supply * floor($code / 4)
  alter vg0 dc = $&level0
  alter vg1 dc = $&level1
  alter vg2 dc = $&level2
  op

  * GROUP GATES
  * GTk must sit at VCTRL exactly when the code is k or more, and at VSS otherwise.
  let vctrl = v(xdut.vctrl)
  let bad = 0
  foreach group 0 1 2 3 4
    let gate = v(xdut.gt{$group})
    if $group <= $code
      if abs(gate - vctrl) > 0.01
        let bad = bad + 1
      end
    else
      if abs(gate) > 0.01
        let bad = bad + 1
      end
    end
  end
  if bad = 0
    let count = $gt_ok + 1
    set gt_ok = $&count
  end

  if end_codes = 1
    ac lin 3 0.9meg 1.1meg
  else
    ac dec 40 100k 1g
  end
  let gain = db(v(outp) - v(outn))
  meas ac gain{$code}_db find gain at=1e6
  set gain{$code} = $&gain{$code}_db
  if $code = 4 & end_codes = 0
    let corner_db = gain4_db - 3
    meas ac bw4_hz when gain=corner_db fall=1
    let bw4_mhz = bw4_hz / 1e6
    print bw4_mhz
  end
end

if end_codes = 0
  let step1_db = $gain1 - $gain0
  let step2_db = $gain2 - $gain1
  let step3_db = $gain3 - $gain2
  let step4_db = $gain4 - $gain3
  let gates_ok = $gt_ok
  print step1_db step2_db step3_db step4_db gates_ok
end
.endc
.end
