* vectors the other control snippets use; include before the first run, so that they live in
* the const plot (a vector first made after a run is lost with that run's plot)
let vd = @vdd[dc]
let vh = vd/2
let ir = 200e-9
* (IREF's start: the drawn canary runs at 1 MHz on about 202 nA at tt, 0.73 of its schematic's
* rate at the same current; each deck then calibrates it)
let ftarget = 1e6
let tcal = 10e-6
let k = 0
let fm = 0
let tnow = 0
let tw = 0
let rr = 0
let cn = 5
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
