* ---------------------------------------------------------------------------
* efuse.spice    two-state eFuse bench model with blow mode
* ---------------------------------------------------------------------------
* STATE runs from 0 (fresh) to 1 (blown). Program current above i_min charges
* it, and q_blow of that charge brings it to one half, where a latch drives it
* to 1 within about 1 ns and the resistance steps to r_blown. Read currents
* stay far below i_min, so reads never move it. The latch acts only in the
* transient: in the operating point it would make STATE bistable, and the
* solver could start a fresh fuse blown.
*
* The unblown resistance is read from the node RSET, in kOhm per volt. RSET
* is tied to r_fresh through 1 kOhm, so a bench that leaves it alone gets
* r_fresh; a bench source on the flattened name (xdut.xbit4.xfuse.rset)
* changes the resistance during a transient.
*
*   r_fresh    unprogrammed resistance (100 to 200 ohm)
*   r_blown    programmed resistance (8 kOhm or more)
*   blown      initial state, 0 or 1
*   q_blow     program charge above i_min that blows the fuse
*   i_min      current below which nothing counts

.subckt efuse TOP BOT params: r_fresh=150 r_blown=10k blown=0 q_blow=1.5n i_min=1m

* body
Bfuse TOP MID I = v(TOP,BOT) / (1e3*v(RSET) + (r_blown - 1e3*v(RSET)) * min(max(2*v(STATE) - 1, 0), 1))

* resistance setting, r_fresh unless driven
Rset RSET FRESH 1k
Vfresh FRESH 0 {r_fresh/1e3}

* blow charge and latch
Bcharge 0 STATE I = 0.5n / q_blow * max(abs(i(Vsense)) - i_min, 0)
+ + u(time - 1p) * u(v(STATE) - 0.5) * (1.05 - v(STATE))
Vsense MID BOT 0
Cstate STATE 0 1n
Rstate STATE INIT 1e6
Vinit INIT 0 {blown * 1.05}

.ends efuse
