* dtc characterisation: delay against code, linearity and power

.csparam vddc={vdd}

* supplies and bias, the bias on its own supply so that the DTC current is measured alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 200n
xbias ibias vbn vbp vddb 0 bias

* start from the phase generator: reset for 20 ns, then 320 ns of conversion
vstart startsrc 0 pulse(0 {vdd} 20n 1n 1n 319n 340n)
rstart startsrc start 1k

* code bits, set per run by alter
vc6 c6src 0 0
vc5 c5src 0 0
vc4 c4src 0 0
vc3 c3src 0 0
vc2 c2src 0 0
vc1 c1src 0 0
vc0 c0src 0 0
rc6 c6src c6 1k
rc5 c5src c5 1k
rc4 c4src c4 1k
rc3 c3src c3 1k
rc2 c2src c2 1k
rc1 c1src c1 1k
rc0 c0src c0 1k

xdut start c6 c5 c4 c3 c2 c1 c0 stop vbn vbp vdd 0 dtc

* phase generator input gates as the load
xlp stopb stop vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u
xln stopb stop 0 0 sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u

.option method=gear reltol=1e-4

.control
set num_threads=1
set codes = ( 0 1 2 3 31 32 33 63 64 65 95 96 97 125 126 127 )
let ncodes = 16
let delay = vector(ncodes)
let index = 0
let power64 = -1
let power127 = -1
let reset_delay = -1
let bad = 0

foreach code $codes
  * set the code bits
  let rest = $code
  let bit6 = floor(rest / 64)
  let rest = rest - 64 * bit6
  let bit5 = floor(rest / 32)
  let rest = rest - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alter vc6 dc = bit6 * vddc
  alter vc5 dc = bit5 * vddc
  alter vc4 dc = bit4 * vddc
  alter vc3 dc = bit3 * vddc
  alter vc2 dc = bit2 * vddc
  alter vc1 dc = bit1 * vddc
  alter vc0 dc = bit0 * vddc

  * run four cycles and time the last, because the local bias filter needs a few cycles after a code change
  save v(start) v(stop) i(vdd)
  tran 0.2n 1.36u 0 1n
  let half = vddc / 2
  meas tran tstop trig v(start) val=half rise=4 targ v(stop) val=half rise=4
  meas tran trst trig v(start) val=half fall=3 targ v(stop) val=half fall=3
  meas tran qdd integ i(vdd) from=1.02u to=1.36u
  if tstop > 0
    let delay[index] = tstop
  else
    let bad = 1
  end
  if $code = 64
    let power64 = -qdd * vddc / 340n
    let reset_delay = trst
  end
  if $code = 127
    let power127 = -qdd * vddc / 340n
  end
  echo "code $code: stop after $&tstop s"
  let index = index + 1
  destroy
end

* endpoint fit and step linearity over the codes run
if bad = 0
  let t0 = delay[0]
  let tlsb = (delay[ncodes - 1] - delay[0]) / 127
  let codelist = vector(ncodes)
  compose codelist values 0 1 2 3 31 32 33 63 64 65 95 96 97 125 126 127
  let dnl_max = 0
  let inl_max = 0
  let monotonic = 1
  let i = 1
  while i < ncodes
    let step = delay[i] - delay[i - 1]
    if step <= 0
      let monotonic = 0
    end
    if codelist[i] - codelist[i - 1] = 1
      let dnl = abs(step / tlsb - 1)
      if dnl > dnl_max
        let dnl_max = dnl
      end
    end
    let inl = abs((delay[i] - t0) / tlsb - codelist[i])
    if inl > inl_max
      let inl_max = inl
    end
    let i = i + 1
  end
  let t0_ns = t0 * 1e9
  let tlsb_ns = tlsb * 1e9
  let range_ns = delay[ncodes - 1] * 1e9
  print t0_ns tlsb_ns range_ns dnl_max inl_max monotonic
end
if power64 > 0
  let power_uw = power64 * 1e6
  let power_max_uw = power127 * 1e6
  let reset_ns = reset_delay * 1e9
  print power_uw power_max_uw reset_ns
end
.endc
.end
