deck with every kind of brace field
.param fref=156.25e6 tref={tref} lag=0
.param ten={ten}
.param vcm = {vdd/2}

* a {comment} is never filled
vdd vdd 0 {vdd}
vref refsource 0 pulse(0 {vdd} {tref} 40p 40p {0.5/fref-40p} {1/fref})
rref refsource ref 50
vbias bias 0 {{bit}*vdd}
vlag lag 0 {lag}
vcm cm 0 {vcm}

.control
set num_threads=1
alterparam lag = {lag}
foreach code {codes}
  wrdata out_{$code}.dat v(ref)
end
tran 2p {tstop}
.endc
