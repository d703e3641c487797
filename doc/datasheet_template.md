# dalrail clock PLL

{{generated}}

dalrail is a clock PLL for the PHY of a wide stacked-memory interface. It synthesises 1.5 to
3.0 GHz (integer N = 6 to 12) from a 250 MHz reference on the ASAP7 0.7 V FinFET models, as a
pre-layout design. Two regulators of its own keep the loop quiet beside noisy logic: REG1 feeds
the PFD and the charge pump at 0.60 V, and REG2 feeds the ring oscillator alone at 0.55 V, so the
pump and the oscillator never share a rail. A controller calibrates a band and a pump trim for
every N, flags lock and loss of lock, and holds the output gated until lock is flagged.

The analog blocks are schematics with estimated wire loads, and no analog layout exists. The
controller is taken through the stock OpenROAD flow. Random jitter and phase noise are estimates
from simulated sensitivities and device noise.

## Block diagram

```
            VDD 0.7 V (noisy) ----+-----------------+--------------------------------+
                                  |                 |                                |
                bias --VREF,IREF (filtered)--> REG1 0.60 V (VDD_CP)      REG2 0.55 V (VDD_VCO)
                                                 |                            |
 REF --[refbuf]--> pfd --UP,DN--> pump --> filter --VCTRL--> ring --OUT--> outbuf --CLKOUT--> spine
                    | LDW                                      ^ BAND        |  ^ CLK_EN, RSTB
                 [ldwshift]  ^---FB-----------------[divider]<-|---CKDIV-----+  |
                    |        |                                 |                |
                    +--> controller: BAND, TRIM, N, FS, PFD_EN, CLK_EN, LOCK, LOL, registers
```

- PFD: precharged dynamic detector without dead zone, on VDD_CP.
- Pump: source-switched, with charge-injection dummies and skew-matched controls, 2 uA a TRIM step.
- Filter: series RC (6 kohm, 22 pF) with a 1 pF ripple capacitor.
- Ring: five current-starved stages with a 5-bit band DAC, on VDD_VCO.
- Divider: TSPC, N = 6 to 12.
- Output buffer: level shifter and a glitch-free gate retimed in transistors.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V supply and ground, shared with digital logic |
| REF | in | 250 MHz reference |
| CLKOUT | out | output clock, N x 250 MHz, drives one clock-spine stage |
| rst_n | in | reset, active low |
| addr, wdata, we, rdata | in, in, in, out | register port, 4-bit address and 16-bit data, written on the REF edge with we high |
| lock | out | lock flag |
| lol | out | loss of lock, sticky |

Between the controller and the analog blocks run BAND, TRIM, N, FS, EN, PFD_EN, PRE_EN, PRE_SEL,
CLK_EN, FB and LDW. They are not pins of the IP.

## Register map

{{registers}}

## Operating conditions

Supply 0.7 V within 5%, carrying digital ripple, over -40 to 125 C. The reference arrives from a
200 ohm source with 50 ps edges. Resistors and capacitors spread by 20% over corners, every local
net carries 0.15 fF of wire, and the output drives 20 fF of spine wire and an 8-fin inverter.
These are the sign-off corners:

{{corners}}

## Performance

{{rows}}

## Power by block

{{power}}

## Plots

Tuning curves, 32 bands at tt 25 C:

![tuning curves](tuning_tt.png)

Lock transient at tt, from the preset release to lock on transistors with the controller's RTL:

![lock transient](lock_tt.png)

Phase noise at 3.0 GHz by source, tt (estimate from device noise):

![phase noise by source](phase_noise_tt.png)

Supply rejection at ss, regulators in and modelled out:

![supply rejection](supply_rejection.png)

Controller layout after routing:

![controller layout](controller_layout.png)

{{plot_runs}}

## Open items

{{pending}}
