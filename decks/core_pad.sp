* @CORE_CELL@ into @CELL@ at @CORNER@, through the data route into OUT and the enable route into OE_N: two copies of the paths, one on the full ladders and one on the reduced models
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.include "@CORE@"
@INCLUDES@
.temp @TEMPERATURE@
@PARAMETERS@

* supplies and tied ports from the port list
@SUPPLIES@

* the drivers' input, which each run ramps
Vcore core_a 0 pwl(0 0 1 0)

* for each copy its two drivers, both routes and the pad
@NETS@

* the later pin, on which each run stops
Blatest latest 0 V = @LATEST@

.control
set num_threads = 1
option noinit
rusage totalcputime
@RUNS@
.endc
.end
