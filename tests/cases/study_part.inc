let total = 0
let step = 0
while step < 3
  let total = total + step*factor
  let step = step + 1
end
