* ============================================================================
* coil.spice  differential pi model of the tank coil
* ============================================================================

.subckt coil P N VSS

* ----------------------------------------------------------------------------
* Series branch
* ----------------------------------------------------------------------------
lp      P      tap    1n       $ half of 2 nH differential
rp      tap    mid    1.8      $ half of the winding loss
rn      mid    tapn   1.8
ln      tapn   N      1n

* ----------------------------------------------------------------------------
* Oxide and substrate, per side
* ----------------------------------------------------------------------------
coxp    P      subp   50f      $ winding to substrate
rsubp   subp   VSS    300      $ substrate spreading loss
coxn    N      subn   50f
rsubn   subn   VSS    300

.ends coil
