liavga logic: agc_search closed around the amplifier model through an envelope detector

* LEVELS
* The search aims at 0.4 Vppd out (0.2 V peak, differential) and holds any level within
* 2.25 dB of it. Input amplitudes are peak differential, one per 60 us segment. The level
* between lies midway between the targets of codes 1 and 2, where both codes are in the
* window, so the code that it holds depends on the side it was reached from.
*
* POWER-DOWN
* Two segments at the end hold the search. In the 12th, EN is low from 662 to 712 us at the
* target of code 2: the sleeping amplifier's outputs sit at VSS, so too_low rises and the
* code would climb. In the 13th, EN is low from 721 to 741 us and the level of code 4
* arrives while asleep. The code must stay at 2 through both power-downs and the first wake,
* and climb to 4 after the second.
.param target=0.2 window_db=2.25
.param level0={target} level1={target*pow(10, -3/20)} level2={target*pow(10, -6/20)}
.param level3={target*pow(10, -9/20)} level4={target*pow(10, -12/20)}
.param below={level4*pow(10, -6/20)} above={level0*pow(10, 6/20)} between={target*pow(10, -4.5/20)}
.param threshold_high={0.63662*target*pow(10, window_db/20)}
.param threshold_low={0.63662*target*pow(10, -window_db/20)}

* AMPLIFIER MODEL
.include ../model/liavga_model.spice
Xdut vdd 0 inp inn outp outn vocm iref g0 g1 g2 en liavga_model
Vdd vdd 0 pwl(0 0 1u {vdd})
Vreference reference 0 {vdd}
Ireference reference iref {iref}
Vocm vocm_source 0 {vocm}
Rocm vocm_source vocm 1k
Rsourcep sp inp 500
Rsourcen sn inn 500
Cloadp outp 0 1p
Cloadn outn 0 1p

* STEPPED 1 MHZ TONE
Vlevel level 0 pwl(0 {level2} 60u {level2} 61u {level4} 120u {level4} 121u {below}
+ 180u {below} 181u {between} 240u {between} 241u {level3} 300u {level3} 301u {level1}
+ 360u {level1} 361u {level0} 420u {level0} 421u {above} 480u {above} 481u {between}
+ 540u {between} 541u {level4} 600u {level4} 601u {level2} 722u {level2} 723u {level4})
Bsourcep sp 0 V = vicm + 0.5 * V(level) * sin(2 * pi * 1e6 * time)
Bsourcen sn 0 V = vicm - 0.5 * V(level) * sin(2 * pi * 1e6 * time)

* ENVELOPE DETECTOR
* Rectified mean (2/pi of the peak) through two 1 us poles. These settle well inside the
* 8 us hold-off, and leave little 2 MHz ripple to eat into the window's margin.
Brectify rectified 0 V = abs(V(outp) - V(outn))
Rdetect1 rectified filtered 1k
Cdetect1 filtered 0 1n
Rdetect2 filtered envelope 10k
Cdetect2 envelope 0 100p
Vhigh high_threshold 0 {threshold_high}
Vlow low_threshold 0 {threshold_low}
Adetect [%vd(envelope high_threshold) %vd(low_threshold envelope)] [too_high too_low] comparator
.model comparator adc_bridge in_low=0 in_high=0

* ENABLE
* Through the pin's driver resistance, as in benches/fixture.inc. The same EN reaches the
* model and agc_top, where power-down holds the search.
Ven en_source 0 pwl(0 {vdd} 662u {vdd} 662.01u 0 712u 0 712.01u {vdd} 721u {vdd} 721.01u 0
+ 741u 0 741.01u {vdd})
Ren en_source en 100
Aen [en] [en_logic] enable_bridge
.model enable_bridge adc_bridge in_low=0.5 in_high=0.7

* SEARCH
* agc_top through benches/agc_cosim.sv: the search, held by PD, driving the decoder.
* 4 MHz clock, so the default hold-off of 32 cycles lasts 8 us. The output delay of d_cosim
* is 10 ns, not its default of 1 ns: with 1 ns ngspice rejected steps that Icarus had
* already run past, which d_cosim reports as a time reversal.
Aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[4meg 4meg]
Vreset reset_source 0 pwl(0 0 2u 0 2.01u {vdd})
Areset [reset_source] [rst_n] reset_bridge
.model reset_bridge adc_bridge in_low=0.5 in_high=0.7
Asearch [clk rst_n en_logic too_high too_low] [code2 code1 code0] search
.model search d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/agc/agc_cosim.vvp"]

* CODE PINS
Acode [code0 code1 code2] [g0_source g1_source g2_source] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rg0 g0_source g0 100
Rg1 g1_source g1 100
Rg2 g2_source g2 100
Bcode code 0 V = (V(g0_source) + 2 * V(g1_source) + 4 * V(g2_source)) / {vdd}

.control
set num_threads=1
save code envelope
tran 5n 780u 0 5n

* CHECKS
* The code is read 15 us and 1 us before each segment ends, once the search has had
* time for four steps. Each reading starts at -1, so a measurement that fails counts as a
* failure.
set failures = 0
set segment = 1
foreach expected 2 4 4 2 3 1 0 0 1 4 2 2 4
  let early = 60e-6 * $segment - 15e-6
  let late = 60e-6 * $segment - 1e-6
  let code_early_$segment = -1
  let code_late_$segment = -1
  meas tran code_early_$segment find v(code) at=$&early
  meas tran code_late_$segment find v(code) at=$&late
  if abs(code_early_$segment - $expected) > 0.5
    let count = $failures + 1
    set failures = $&count
  end
  if abs(code_late_$segment - $expected) > 0.5
    let count = $failures + 1
    set failures = $&count
  end
  let next = $segment + 1
  set segment = $&next
end

* HELD CODE
* The lowest and highest code from before each power-down to the end of its check: the
* first to the end of its segment, 7 us after the wake, the second to EN rising.
let held_min_1 = -1
let held_max_1 = -1
let held_min_2 = -1
let held_max_2 = -1
meas tran held_min_1 min v(code) from=661u to=719u
meas tran held_max_1 max v(code) from=661u to=719u
meas tran held_min_2 min v(code) from=720u to=741u
meas tran held_max_2 max v(code) from=720u to=741u
foreach reading $&held_min_1 $&held_max_1 $&held_min_2 $&held_max_2
  if abs($reading - 2) > 0.5
    let count = $failures + 1
    set failures = $&count
  end
end
let failures = $failures
print failures
.endc
.end
