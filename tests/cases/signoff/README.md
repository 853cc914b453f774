# Sign-off test inputs (crates/signoff/tests)

Written for the sign-off gates' tests, each of which must fail on them:

- `garbled.spice`: a netlist that is not SPICE (netgen reads it, warns and exits 0).
- `no_devices.spice`: inv_x1's `.subckt` line with no device in it.
- `garbled/inv_x1.mag`: a `.mag` whose header starts right and whose body is not Magic's.
- `garbled.gds.txt`: text where a GDS stream is expected; the tests copy it to a `.gds` name in
  their run folder.

The planted faults on the cells are patches in `patches/signoff-*.patch`, applied by the tests to
copies of the generated `.mag` files, of `labs/inv_x1/inv_x1.spice` and of the kit's KLayout deck.
