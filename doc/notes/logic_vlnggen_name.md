# vlnggen names a .sv library ".so"

`ngspice vlnggen` takes the library's name from the first argument that ends in `.v`. With only `.sv` sources the name comes out empty, and the build leaves a hidden file `.so` beside an object folder `_obj_dir`. ngspice also exits with status 0 when Verilator or the compiler fails, so a make rule that trusts the exit status goes on with a stale or missing library.

The top source is linked into the build folder as `cal_cosim.v`, which gives `cal_cosim.so`. The rule then tests that the library exists before it moves it to `build/cosim/`. The build folder is emptied first, because headers left there by an earlier run take precedence over the generated ones.
