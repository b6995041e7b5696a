* cp stand-in
.subckt cp faster slower icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 pump_en ibp ibn out vdda vssa

* code from the trim bits, 2.5 uA a step
bcode code 0 v = (v(icp_trim0) > 0.6) + 2*(v(icp_trim1) > 0.6) + 4*(v(icp_trim2) > 0.6)
+ + 8*(v(icp_trim3) > 0.6) + 16*(v(icp_trim4) > 0.6) + 32*(v(icp_trim5) > 0.6)

* sink on faster, source on slower, soft-limited near the rails
bpump out vssa i = 2.5u*v(code)*(v(pump_en) > 0.6)
+ * ((0.5 + 0.5*tanh((v(faster) - 0.6)*30))*tanh(max(v(out), 0)*10)
+ - (0.5 + 0.5*tanh((v(slower) - 0.6)*30))*tanh(max(v(vdda) - v(out), 0)*10))
.ends cp
