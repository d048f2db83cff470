* harmonics 1 to 9 of the vector wave over fit_periods periods of
* fit_frequency from fit_start, with the mean and a linear drift removed,
* and the third split into the parts in phase and in quadrature with the
* cube of the fundamental, in percent of the fundamental.
* The wave must be linearized to a step of one period over a whole number.
* The drift comes from the means of the first and last period, because a
* ramp fitted to the whole window would take part of the tone with it.
let fit_first = floor(fit_start/(time[1] - time[0]) + 0.5)
let fit_count = floor(fit_periods/(fit_frequency*(time[1] - time[0])) + 0.5)
let fit_last = fit_first + fit_count - 1
let part = wave[$&fit_first,$&fit_last]
let clock = time[$&fit_first,$&fit_last] - time[$&fit_first]
let shifted = clock - mean(clock)
let fit_early = fit_count/fit_periods - 1
let fit_late = fit_count - fit_early - 1
let fit_end = fit_count - 1
let slope = (mean(part[$&fit_late,$&fit_end]) - mean(part[0,$&fit_early]))*fit_frequency/(fit_periods - 1)
let flat = part - mean(part) - slope*shifted
let harmonics = vector(10)
let cosines = vector(10)
let sines = vector(10)
let order = 1
while order < 10
  let cosines[order] = 2*mean(flat*cos(2*pi*order*fit_frequency*clock))
  let sines[order] = 2*mean(flat*sin(2*pi*order*fit_frequency*clock))
  let harmonics[order] = sqrt(cosines[order]^2 + sines[order]^2)
  let order = order + 1
end
let spur = 0
let spur_order = 0
let order = 2
while order < 10
  if harmonics[order] > spur
    let spur = harmonics[order]
    let spur_order = order
  end
  let order = order + 1
end
let cosine = cosines[1]/harmonics[1]
let sine = sines[1]/harmonics[1]
let cosine3 = 4*cosine^3 - 3*cosine
let sine3 = 3*sine - 4*sine^3
let hd3_in_pct = 100*(cosines[3]*cosine3 + sines[3]*sine3)/harmonics[1]
let hd3_quad_pct = 100*(sines[3]*cosine3 - cosines[3]*sine3)/harmonics[1]
let hd3_db = 20*log10(harmonics[3]/harmonics[1])
let sfdr_db = 20*log10(harmonics[1]/spur)
