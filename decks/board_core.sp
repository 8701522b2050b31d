* a board source into line @LINE@, @CELL@ at @CORNER@ with its driver off, its IN through route @ROUTE@ into @CORE_CELL@: two copies of the path, one on the full ladders and one on the reduced models
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.include "@CORE@"
@INCLUDES@
.temp @TEMPERATURE@
@PARAMETERS@

* supplies and tied ports from the port list
@SUPPLIES@

* the drivers are off, so PAD is an input and IN follows it
Voe_n oe_n 0 @OE_N_HIGH@
Vout out 0 0

* for each copy its source, the board line into PAD, the pad, the route from IN, the core cell and its load;
* each run sets the ramps
@NETS@

* the later core cell output, on which each run stops
Blatest latest 0 V = @LATEST@

.control
set num_threads = 1
option noinit
rusage totalcputime
@RUNS@
.endc
.end
