MMD testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

* sweep values, set again by the control loop
.param fin=1e9 ndiv=20
.param tper={1/fin} trel={4.5*tper}
.param nsel={ndiv-16}
.param sel0={nsel-2*floor(nsel/2)} sel1={floor(nsel/2)-2*floor(nsel/4)}
.param sel2={floor(nsel/4)-2*floor(nsel/8)} sel3={floor(nsel/8)-2*floor(nsel/16)}

* supplies, the divider on its own source for the current
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* input clock through a stdcell buffer
Vclk clk_src 0 pulse(0 {vdd} 0 40p 40p {tper/2-40p} {tper})
xclkbuf in clk_src vdd 0 sg13g2_buf_4
* est. wire
Cin in 0 10f

* reset from logic, released half a cycle before an input edge
Vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
xrstbuf mmd_rst rst_src vdd 0 sg13g2_buf_1

* modulus ties
Vsel0 n_sel0 0 {vdd*sel0}
Vsel1 n_sel1 0 {vdd*sel1}
Vsel2 n_sel2 0 {vdd*sel2}
Vsel3 n_sel3 0 {vdd*sel3}

xdut in n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd 0 mmd

* PFD input
Cfb fb 0 3f
* est. wire
Cfbwire fb 0 10f

.control
set num_threads=1
save v(in) v(fb) v(mmd_rst) v(vddd) i(vddd)

* pick the fast end from the supply, since the slow corner runs at 1.14 V
op
let supply = v(vddd)
let fast = 1.6e9
if supply < 1.17
  let fast = 1.3e9
end
set fast = "$&fast"
let fast_mhz = fast/1e6
echo f_high_mhz = $&fast_mhz
let level = supply/2
set half = "$&level"
set errors = 0
set edge_min = 1000
set edge_max = 0
set delay = 0

foreach freq $fast 0.3e9
  foreach ndiv 16 17 18 19 20
    alterparam fin = $freq
    alterparam ndiv = $ndiv
    reset
    let tstop = (24 + 4*$ndiv)/$freq
    let tmax = 0.02/$freq
    echo running N = $ndiv at $freq Hz
    tran $&tmax $&tstop 0 $&tmax
    let tper = 1/$freq

    * fb edges, first input edge and release
    meas tran tfb1 when v(fb)=$half rise=1
    meas tran tfb2 when v(fb)=$half rise=2
    meas tran tfb3 when v(fb)=$half rise=3
    meas tran tfb4 when v(fb)=$half rise=4
    meas tran tfb5 when v(fb)=$half rise=5
    meas tran tin1 when v(in)=$half rise=1
    meas tran trst when v(mmd_rst)=$half fall=1

    * count periods that are not exactly N
    let periods = vector(4)
    let periods[0] = (tfb2 - tfb1)/tper
    let periods[1] = (tfb3 - tfb2)/tper
    let periods[2] = (tfb4 - tfb3)/tper
    let periods[3] = (tfb5 - tfb4)/tper
    let ratio = (tfb5 - tfb1)/(4*tper)
    let worst = maximum(abs(periods - $ndiv))
    echo ratio = $&ratio worst period error = $&worst cycles
    if worst > 0.01
      let count = $errors + 1
      set errors = "$&count"
    end

    * delay from the launching input edge, and edges from release to fb
    let launch = tfb5 - tin1 - floor((tfb5 - tin1)/tper)*tper
    let after = tin1 + ceil((trst - tin1)/tper)*tper
    let edges = floor((tfb1 - launch - after)/tper + 0.5) + 1
    echo input edge to fb = $&launch s, fb on input edge $&edges after release
    if edges < $edge_min
      set edge_min = "$&edges"
    end
    if edges > $edge_max
      set edge_max = "$&edges"
    end

    * figures of the fast end
    if $freq = $fast
      set ratio_$ndiv = "$&ratio"
      let delay_ps = launch*1e12
      set delay = "$&delay_ps"
    end
    destroy all
  end
end

* supply current at 1 GHz and N = 20, over two fb periods
alterparam fin = 1e9
alterparam ndiv = 20
reset
echo running N = 20 at 1 GHz for the current
tran 20p 110n 0 20p
meas tran tfb2 when v(fb)=$half rise=2
meas tran tfb4 when v(fb)=$half rise=4
meas tran iavg avg i(vddd) from=$&tfb2 to=$&tfb4
let current = -iavg*1e6
echo i_avg_ua = $&current

echo divider_errors = $errors
echo ratio_n16 = $ratio_16
echo ratio_n17 = $ratio_17
echo ratio_n18 = $ratio_18
echo ratio_n19 = $ratio_19
echo ratio_n20 = $ratio_20
echo t_in_fb_ps = $delay
echo first_edge_cycles = $edge_max
let spread = $edge_max - $edge_min
echo first_edge_spread = $&spread
.endc
.end
