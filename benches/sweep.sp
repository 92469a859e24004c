liavga sweep: differential gain against frequency for codes 0 to 4, for the datasheet
.include fixture.inc
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

Vdd vdd 0 {vdd}
Vsourcep sp 0 dc {vicm} ac 0.5
Vsourcen sn 0 dc {vicm} ac -0.5
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
foreach code 0 1 2 3 4
  alterparam code=$code
  reset
  ac dec 20 10k 300meg
  let gain_db = db(v(outp) - v(outn))
  wrdata sweep_code{$code}.txt gain_db
  meas ac gain{$code}_db find gain_db at=1e6
end
.endc
.end
