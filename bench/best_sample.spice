* sample instants: mid-swing falls of either track signal, from the droop to droop_done
* The rail is interpolated to each instant; the lowest value is the best sample.
* It reads half, droop_start, tdone and tmin as the capture measurements leave them.
let points = length(time)
let upper = points - 1
let lower = points - 2
let best = 10
let tprev = 0
let samples = 0
foreach side a b
  let track = v(xdut.track_$side)
  let before = track[0,lower]
  let after = track[1,upper]
  let fall = (before gt half) * (after le half)
  let frac = (before - half) / (before - after + 1 - fall)
  let tbefore = time[0,lower]
  let tx = tbefore + frac * (time[1,upper] - tbefore)
  let rbefore = v(rail)[0,lower]
  let railx = rbefore + frac * (v(rail)[1,upper] - rbefore)
  let taken = fall * (tx gt droop_start) * (tx lt tdone)
  let lowest = vecmin(taken * railx + (1 - taken) * 10)
  if lowest lt best
    let best = lowest
  end
  let latest = vecmax(taken * tx * (tx le tmin))
  if latest gt tprev
    let tprev = latest
  end
  let samples = samples + mean(taken) * length(taken)
end
if best ge 5
  echo "no sample instant before droop_done, figures withheld"
  let failed = 1
end
