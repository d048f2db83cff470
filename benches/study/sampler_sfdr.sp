extracted sampler alone, clocked: SFDR of 64 held samples with 1.8 V and with 1.2 V phases

* the netlist that signoff extract writes from the layout
.include $ROOT/build/extracted/tha_sampler.spice
.option scale=1e-6
.param level=0.85 amp=0.1 r2len=2.3 fin=96.875e6 gap=100p edge=50p phase={vddh}
VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
IB ibsup ibias 20u
V1P sp 0 sin({level} {amp} {fin} 0 0 0)
V1N sn 0 sin({level} {-amp} {fin} 0 0 0)
XR2P sp inp 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2N sn inn 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
VPHIT phit 0 pulse(0 {phase} {gap} {edge} {edge} {2.5n-gap-edge} 5n)
VPHITB phitb 0 pulse({phase} 0 {gap} {edge} {edge} {2.5n-gap-edge} 5n)
VPHIH phih 0 pulse(0 {phase} {2.5n+gap} {edge} {edge} {2.5n-gap-edge} 5n)
XDUT vdda 0 inp inn hp hn phit phitb phih ibias tha_sampler
CLP hp 0 20f
CLN hn 0 20f
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
let samples = vector(64)
let bins = vector(33)
let phases = vector(2)
let phases[0] = 1.8
let phases[1] = 1.2
let run = 0
while run < 2
  let volts = phases[run]
  alterparam phase = $&volts
  reset
  tran 10p 362n 0 10p
  linearize v(hp) v(hn)
  let held = v(hp) - v(hn)
  let index = 0
  while index < 64
    let point = floor(((index + 9) * 5e-9 - 0.1e-9) / 10e-12 + 0.5)
    let samples[index] = held[$&point]
    let index = index + 1
  end
  let count = vector(64)
  let bin = 1
  while bin < 33
    let angle = 2 * pi * bin * count / 64
    let real = mean(samples * cos(angle))
    let imaginary = mean(samples * sin(angle))
    let bins[bin] = sqrt(real * real + imaginary * imaginary)
    let bin = bin + 1
  end
  let spur = 0
  let bin = 1
  while bin < 33
    if bin ne 31
      if bins[bin] > spur
        let spur = bins[bin]
      end
    end
    let bin = bin + 1
  end
  let sfdr_db = 20 * log10(bins[31] / spur)
  let hd3_db = 20 * log10(bins[29] / bins[31])
  let held_amplitude_mv = 2000 * bins[31]
  print volts sfdr_db hd3_db held_amplitude_mv
  let run = run + 1
end
.endc
.end
