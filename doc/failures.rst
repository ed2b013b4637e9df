Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix. Entries
that belong to a limit still missed also record each attempt at it.

bias_up passed a bias that never started
----------------------------------------

The first bias_up took the settled current from the end of the same ramp run. With the
start-up injector removed from juradm_bias, the slow corner still printed a start time near
0 us, because the leakage it settled on was steady before the supply crossed 1.08 V.

*Fix:* a third copy of the bias, started in the conducting state on a steady supply, gives the
settled current, and ``ramp_end_err_pct`` is held to 10% by the row bias_ramp_end. The same
run without the injector now prints ``ramp_end_err_pct = 61.9`` at the slow corner and no
``t_start_us``, so both rows fail (``signoff sim ... bias_up --corner slow`` on a copy).

ota_loop found no operating point at the slow corner
----------------------------------------------------

At ss, 1.08 V and -40 C, gmin and source stepping both failed, ngspice fell back to a
transient operating point, and VINT sat 46 mV from VCM. The open-loop copy, whose DC path is
a 1 MH inductor, never settled, so ``gbw_mhz`` had no crossing and ``a0_db`` read -110 dB.

*Fix:* nodesets on the bias nets and on the integrator nets at VDD/2. The operating point
now converges with no stepping, and ``vint_err_mv`` is -0.8 mV at the slow corner.
