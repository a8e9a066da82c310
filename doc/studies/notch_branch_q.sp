* bare notch branch at fast_cold against spiral Q and lead inductance
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include ../../xschem/notch_core.spice
.temp -40
.param vdd=1.32
.param iref=50u
.param lf=5n
.param rf=16.49

* BRANCH
Vdd vdd 0 {vdd}
Vsense vdd vdut 0
Iref vdd inotch {iref}
Lchoke vdd x 1
Iin 0 x dc 0 ac 1
Lf x lfmid {lf}
Rf lfmid gate {rf}
xdut gate inotch vdut 0 notch_core

.control
set noaskquit
* NET REAL PART AT THE NULL AGAINST THE REFERENCE
foreach q 10 14
  let rq = 2 * 3.14159265 * 5.25e9 * 5e-9 / $q
  alterparam rf = $&rq
  foreach i 15u 20u 25u 30u 35u 40u 45u 50u 55u 60u 70u 80u
    alterparam iref = $i
    reset
    op
    let if_ma = i(Vsense) * 1000
    set ifv = "$&if_ma"
    ac lin 1501 3.5e9 5e9
    meas ac fnull min_at vm(x) from=3.5e9 to=5e9
    meas ac rnull find vr(x) at=fnull
    echo "q = $q iref = $i if_ma = $ifv fnull = $&fnull rnull = $&rnull"
  end
end

* LEAD INDUCTANCE
alterparam rf = 16.49
alterparam iref = 50u
reset
ac lin 1501 3.5e9 5e9
meas ac fnull_bare min_at vm(x) from=3.5e9 to=5e9
set fbare = "$&fnull_bare"
alterparam lf = 5.2n
reset
ac lin 1501 3.5e9 5e9
meas ac fnull_leads min_at vm(x) from=3.5e9 to=5e9
meas ac zleads_at_bare_null find vm(x) at=$fbare
let shift_mhz = (fnull_leads - $fbare) / 1e6
print shift_mhz
.endc
.end
