* tone at fin over two input periods ending 1 ns before the edge at 27 ns and
* over two from 30 ns, with a linear drift removed. It reads the vector held
* and leaves both amplitudes in tones.
let span = 2/96.875e6
let tones = vector(2)
let starts = vector(2)
let starts[0] = 25.95e-9 - span
let starts[1] = 30e-9
let window = 0
while window < 2
  let first = floor(starts[window]/10e-12 + 0.5)
  let last = floor((starts[window] + span)/10e-12 + 0.5)
  let part = held[$&first,$&last]
  let clock = time[$&first,$&last] - starts[window]
  let shifted = clock - mean(clock)
  let slope = mean(shifted*(part - mean(part)))/mean(shifted*shifted)
  let flat = part - mean(part) - slope*shifted
  let in_phase = 2*mean(flat*cos(2*pi*96.875e6*clock))
  let quadrature = 2*mean(flat*sin(2*pi*96.875e6*clock))
  let tones[window] = sqrt(in_phase*in_phase + quadrature*quadrature)
  let window = window + 1
end
