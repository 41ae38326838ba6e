# Read SNM spread over supply

## 1. Result

With the first footer (a 4 um switch and a diode-connected NMOS clamp), the cell (driver 0.42/0.13, access 0.20/0.13, pull-up 0.15/0.40) missed the specification's stretch row on SNM flatness, with 22.2 mV of spread at tt. With the present footer (a 30 um switch and a PMOS clamp) the same cell meets the row by a small margin. The figures below come from `signoff sim signoff/sram.toml snm_supply --corner tt`.

| Supply | First footer | Present footer | avss grounded |
|--------|--------------|----------------|---------------|
| 1.08 V | 210.2 mV     | 212.4 mV       | 212.5 mV      |
| 1.20 V | 222.1 mV     | 222.7 mV       | 222.5 mV      |
| 1.32 V | 232.4 mV     | 231.7 mV       | 231.2 mV      |
| Spread | 22.2 mV      | 19.2 mV        | 18.7 mV       |

The binding rows hold with the present footer. The nominal read SNM is 154.7 mV at its worst (ff_hot, 1.08 V, 85 C), and the mismatch row gives a mean minus three sigma of 107.8 mV over 50 samples at ff_hot and 1.08 V.

## 2. Cause

The first footer lifted avss by 115 mV at tt, 1.08 V and 85 C with the row's 16 read currents, which added about 3.5 mV of spread. The rest is the cell's own slope. In the kit's models the read SNM rises with supply at every size tried, so the spread follows the strength of the cell, and 19 mV is what this sizing gives with a stiff array ground.

Eq. (2) of Seevinck, List and Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells", does not predict this slope. With the square-law threshold fitted at half the supply (413 mV at tt), eq. (2) gives its highest SNM at 1.08 V for every r from 1.5 to 3 and q from 0.1 to 0.4 where it is defined, and it has no value at 1.08 V for r = 1.5. The threshold fitted from the gm/ID table moves from 336 mV to 416 mV at tt (vds = 0.6 V) as the fit bias goes from 0.35 to 0.6 of the supply, so the square-law picture can rank sizes but cannot place the flat point for this kit. Note also that a longer or narrower access device lowers the simulated SNM here, against the square-law trend, which points to the kit's short- and narrow-channel threshold shifts.

## 3. Sizes simulated

The sizes below were simulated with the present footer and local copies of the cell in a scratch folder, using the `snm_supply` netlist at tt and the `snm` netlist at 1.08 V and 85 C. The write trip is the bitline voltage at which a lone cell flips in a DC sweep of one bitline down from vdd through 100 ohm, not the figure of the project's write-trip bench. Every device is 0.13 um long except the pull-up, and the access device stays at 0.20/0.13.

| Driver W (um) | Pull-up L (um) | SNM spread at tt | SNM ff_hot 1.08 V | SNM fs_hot 1.08 V | Write trip sf_cold 1.08 V |
|------|------|---------|----------|----------|--------|
| 0.42 | 0.40 | 19.2 mV | 154.7 mV | 164.3 mV | 346 mV |
| 0.42 | 0.25 | 25.1 mV | 171.0 mV | 176.6 mV | 310 mV |
| 0.42 | 0.13 | 37.6 mV | 203.3 mV | 194.4 mV | 226 mV |
| 0.42 | 0.80 | 12.7 mV | 132.3 mV | 145.7 mV | 391 mV |
| 0.36 | 0.40 | 14.6 mV | 146.2 mV | 155.7 mV | 351 mV |
| 0.36 | 0.25 | 20.7 mV | 162.8 mV | 168.2 mV | 316 mV |
| 0.30 | 0.40 |  9.0 mV | 136.8 mV | 146.3 mV | 356 mV |
| 0.30 | 0.13 | 28.4 mV | 187.2 mV | 176.7 mV | 243 mV |
| 0.50 | 0.30 | 27.5 mV | 174.3 mV | 181.9 mV | 318 mV |
| 0.50 | 0.25 | 29.9 mV | 180.7 mV | 186.6 mV | 303 mV |
| 0.60 | 0.40 | 28.9 mV | 175.2 mV | 184.9 mV | 333 mV |

No size in this set reaches both 180 mV at the hot corners and 20 mV of spread. Every size keeps the worst-corner SNM above 130 mV and the write trip above 200 mV.

## 4. Fix

The footer was widened, which brings the spread to 19.2 mV. That leaves 0.8 mV of margin, so any later change that stiffens the cell or softens the array ground will miss the stretch row again. Two sizings are open, and the cell file is unchanged until one is chosen:
- the present cell, which meets every row and has 154.7 mV at the worst corner;
- driver 0.50/0.13 with the pull-up at 0.15/0.25, which reaches 180.7 mV at the worst corner with 303 mV of write trip, and misses the stretch row by about 10 mV.

The second is preferred if margin to mismatch outweighs flatness, because the stretch row gates nothing. Either choice must be rerun through the `snm`, `snm_supply` and write-trip benches at every corner.
