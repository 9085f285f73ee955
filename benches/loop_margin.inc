* PHASE MARGIN AT THE FIRST UNITY-GAIN FALL
* Reads the vector loop (loop gain, positive at DC) of the current AC plot and
* sets margin (degrees) and crossing (Hz). A loop that never falls through
* unity gain inside the sweep gets margin = -1000, so a row on it fails.
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
let points = length(loopmag)
let falls = (loopmag[0, points - 2] ge 1) and (loopmag[1, points - 1] lt 1)
let first = vecmin(vector(points - 1) + 1e9*(1 - falls))
let margin = -1000
let crossing = 0
if first lt points - 1
  let above = loopmag[first]
  let below = loopmag[first + 1]
  let fraction = ln(above)/(ln(above) - ln(below))
  let lower = real(frequency[first])
  let upper = real(frequency[first + 1])
  let crossing = lower*exp(fraction*ln(upper/lower))
  let margin = 180 + loopphase[first] + fraction*(loopphase[first + 1] - loopphase[first])
end
