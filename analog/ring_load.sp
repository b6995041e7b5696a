* Switched MIM load

* a and b are the same node of rings A and B, and the bottom plates meet at mid
.subckt ring_load a b gate vssa side=1.75u wsw=0.36u lsw=0.13u
XCA a mid cap_cmim w={side} l={side}
XCB b mid cap_cmim w={side} l={side}
* min L unless the analog slices set lsw
XSW mid gate vssa vssa sg13_lv_nmos w={wsw} l={lsw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
.ends ring_load
