* ring_cell: free-running frequency of the drawn ring at mid-scale input

.csparam vmid={vref/2}

* SUPPLIES
vring vring 0 {vref}

* INPUT
vin vin_src 0 0.825
rin vin_src well 50k

* RING
xring vring 0 well p0 p1 p2 p3 p4 ring

* LEVEL SHIFTER LOADS
c0 p0 0 3f
c1 p1 0 3f
c2 p2 0 3f
c3 p3 0 3f
c4 p4 0 3f

.ic v(p0)=0 v(p1)={vref} v(p2)=0
.option method=gear reltol=1e-3

.control
set num_threads=1
save v(p0)
tran 20p 80n

* FREQUENCY
* Two periods from 20 ns, after the well and the start-up have settled.
let ta = 0
let tb = 0
meas tran ta when v(p0)=$&vmid rise=1 td=20n
meas tran tb when v(p0)=$&vmid rise=3 td=20n
if tb > ta
  let freq_mhz = 2 / (tb - ta) / 1e6
  print freq_mhz
else
  echo "ring did not complete two periods after 20 ns"
end
.endc
.end
