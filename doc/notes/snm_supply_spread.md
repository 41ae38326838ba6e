# Read SNM spread over supply

## 1. Result

The first cell sizing (driver 0.42/0.13, access 0.20/0.13, pull-up 0.15/0.40) misses the specification's stretch row on SNM flatness. The `snm_supply` bench at tt gives the figures below, from `signoff sim signoff/sram.toml snm_supply --corner tt`.

| Supply | Read SNM |
|--------|----------|
| 1.08 V | 210.2 mV |
| 1.20 V | 222.1 mV |
| 1.32 V | 232.4 mV |
| Spread | 22.2 mV (limit 20 mV) |

The binding rows hold with this sizing. The nominal read SNM is 159.8 mV at its worst (ff_hot, 1.08 V, 85 C), and the mismatch row gives a mean minus three sigma of 111.2 mV over 50 samples at ff_hot and 1.08 V.

## 2. Cause

In the kit's models the read SNM of this cell rises with supply at every size tried, so the spread is set by how strong the cell is. Grounding avss in place of the footer changes the tt figures by less than 3 mV, so the footer's share is small.

Eq. (2) of Seevinck, List and Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells", does not predict this slope. With the square-law threshold fitted at half the supply (413 mV at tt), eq. (2) gives its highest SNM at 1.08 V for every r from 1.5 to 3 and q from 0.1 to 0.4 where it is defined, and it has no value at 1.08 V for r = 1.5. The threshold fitted from the gm/ID table moves from 336 mV to 416 mV at tt (vds = 0.6 V) as the fit bias goes from 0.35 to 0.6 of the supply, so the square-law picture can rank sizes but cannot place the flat point for this kit. Note also that a longer or narrower access device lowers the simulated SNM here, against the square-law trend, which points to the kit's short- and narrow-channel threshold shifts.

## 3. Sizes simulated

The sizes below were simulated with local copies of the cell in a scratch folder, with the `snm_supply` netlist at tt and the `snm` netlist at 1.08 V and 85 C. The write trip is the bitline voltage at which a lone cell flips in a DC sweep of one bitline down from vdd through 100 ohm, not the figure of the project's write-trip bench. Every device has l = 0.13 um except the pull-up.

| Driver W (um) | Pull-up L (um) | SNM spread at tt | SNM ff_hot 1.08 V | SNM fs_hot 1.08 V | Write trip sf_cold 1.08 V |
|------|------|---------|----------|----------|--------|
| 0.42 | 0.40 | 22.2 mV | 159.8 mV | 165.9 mV | 346 mV |
| 0.42 | 0.13 | 36.2 mV | 197.5 mV | 186.3 mV | 226 mV |
| 0.42 | 0.25 | 26.6 mV | 172.6 mV | 175.2 mV | 310 mV |
| 0.42 | 0.80 | 17.4 mV | 141.5 mV | 150.7 mV | 391 mV |
| 0.36 | 0.40 | 18.3 mV | 152.8 mV | 158.8 mV | 351 mV |
| 0.36 | 0.25 | 23.0 mV | 166.0 mV | 168.4 mV | 316 mV |
| 0.30 | 0.40 | 13.8 mV | 145.3 mV | 151.3 mV | 356 mV |
| 0.30 | 0.13 | 29.5 mV | 185.5 mV | 172.3 mV | 243 mV |
| 0.60 | 0.40 | 31.6 mV | 177.0 mV | 183.0 mV | 333 mV |

No size in this set reaches both 180 mV at the hot corners and 20 mV of spread. Every size keeps the worst-corner SNM above 130 mV and the write trip above 200 mV.

## 4. Fix

Two sizings are open, and the cell file is unchanged until one is chosen:
- driver 0.36/0.13 with the pull-up kept at 0.15/0.40, which meets the flatness row (18.3 mV) with 152.8 mV at the worst corner and about 350 mV of write trip;
- the pull-up shortened to 0.15/0.25 with the driver kept at 0.42/0.13, which raises the worst corner to 172.6 mV and keeps about 310 mV of write trip, and leaves the stretch row missed by about 7 mV.

The second is preferred, because the stretch row gates nothing while SNM margin protects the binding mismatch row. Either choice must be rerun through the `snm`, `snm_supply` and write-trip benches at every corner.
