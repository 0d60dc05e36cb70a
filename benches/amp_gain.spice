ctia_amp open-loop DC gain over the output range
* ============================================================================
* amp_gain.spice          amplifier open-loop gain, OUT 0.3 to 1.1 V
* ============================================================================

.param vref = 1.1
.param cf   = 450f
.param cin  = 630f
.param cbuf = 25f

* ---------------------------------------------------------------- supplies
Vdd    vdd   0     {vdd}
Vrst   rst0  0     0
Rrst   rst0  rst   50
Vref   refs  0     {vref}
Rref   refs  ref   1k
Ib     vdd   ib    200n
Ven    ens   0     {vdd}
Ren    ens   en    50

* ---------------------------------------------------------------- open loop
* The inductor closes the loop at DC only, and the shift source sets OUT
* to VREF less the shift.
X1     vdd   0     ref inn out rst ib en ctia_amp
Lfb    out   fb    1e12
Vsh    inn   fb    0.4
Cac    inn   ac    1
Vac    ac    0     dc 0 ac 1

* ---------------------------------------------------------------- bank and buffer load
Cser   out   mid   {cf}
Cin    mid   0     {cin}
Rmid   mid   0     1g
Cbuf   out   0     {cbuf}

.control
set num_threads=1

* ---------------------------------------------------------------- gain at each output level
* An operating point and a single-frequency run at each level, since a DC
* sweep cannot resolve microvolts at the input.
set gain_min = 999
foreach shift 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1 0.05 0
  alter vsh dc = $shift
  op
  let vo = v(out)
  set vnow = "$&vo"
  ac lin 1 0.1 0.1
  let gdb = db(v(out))
  let gmin = $gain_min
  echo "out $vnow V gain $&gdb dB"
  if gdb < gmin
    set gain_min = "$&gdb"
  end
end

* ---------------------------------------------------------------- mid-range point
alter vsh dc = 0.4
op
ac lin 1 0.1 0.1
let gain_mid = db(v(out))

echo "gain_db = $gain_min"
echo "gain_mid_db = $&gain_mid"
.endc

.end
