# troca_bias design notes

## Start-up held the core in a low-current state
- Seen: at ss_cold the output stayed at 0.04 uA after both supply ramps, and at tt the 1 ms ramp took 23 us past the 90 % point to start.
- Cause: the start-up device injected from vp into vn. That shorted the PMOS diode and the NMOS diode into one stack across the supply, which at 1.62 V and -40 C carries almost nothing. vn stayed below the sense device's threshold, so the start-up never released.
- Fix: the start-up device pulls vp to vss instead, so the mirror floods vn and the sense device releases it at once. Both ramps now reach half the design current before the supply reaches 90 %.

## Strong inversion spans too wide a range
- Seen (by hand, before simulation): a strong-inversion beta multiplier goes as 1/(mu R^2), about 2:1 from ss_cold (res high) to ss_hot.
- Fix: W/L = 8 with K = 8 puts the pair near moderate inversion, where the current follows n Ut ln(K) / R and the temperature and resistor corners partly cancel.

## Current over the corners
The reference gives 10.5 uA at tt, 10.8 uA at ss_hot, 7.3 uA at ss_cold and 11.0 uA at ff_cold. We kept this law when the OTA's settling was reworked. The OTA's input pair runs near weak inversion, where gm follows I/(n Ut), so 7.3 uA at -40 C gives the OTA the same unity-gain frequency as 10.5 uA at 27 C (66 and 67 MHz). The loop settling at ss_cold is set by the next stage's switch resistance, not by this current. A flatter current would also raise it at ff_cold, where the OTA's phase margin is smallest.
