# loop: bench loads that ngspice would not take

- What broke: the first preset run stopped at "incorrect model type" on a device of the bench's
  own drivers (benches/drivers.sp).
- Cause: signoff renames the cells' `m` devices with the N prefix that OSDI models need, but files
  the benches .include directly are not renamed.
- Fix: benches/drivers.sp (and benches/lanes.sp) write their devices as `N...`, and say why.
