* planted gain: vin in through a gain of g0 (1 + 0.016 code), the residual offsets added
.param code = {gain_code}
.param osi_code = {ci}
.param osq_code = {cq}
.param vos_i = {vos_i}
.param vos_q = {vos_q}
.param dac_step = 1.74m
.param g0 = {g0}
.param vin = {vin}
vi oi 0 {vin*g0*(1 + 0.016*code) + vos_i - (osi_code - 15)*dac_step}
vq oq 0 {vos_q - (osq_code - 15)*dac_step}
ri oi 0 1k
rq oq 0 1k
.control
set num_threads=1
op
let mag = sqrt(v(oi)^2 + v(oq)^2)/20m
let vi = v(oi)
let vq = v(oq)
let idd = 2.0
.endc
.end
