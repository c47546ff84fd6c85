vlnggen output name
===================

The first co-simulation build produced a hidden library named ``.so`` in an
object folder named ``_obj_dir``. vlnggen takes the output name from the first
argument ending in ``.v`` and skips ``.sv`` files, so with SystemVerilog
sources alone the name was empty. The build now links the wrapper into
build/cosim as ``tune_cosim.v``, which yields ``tune_cosim.so``.
