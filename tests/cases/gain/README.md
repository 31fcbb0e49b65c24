# Gain bench cases

| File | Contents |
|---|---|
| `small.spice` | a small cell with known plain capacitors, for the hand sum |
| `pixel_quad.spice` | the extracted pixel group that the bench reads at tt |
| `tran_tt.txt` | the log of the bench's transient on `pixel_quad.spice` at tt |

`pixel_quad.spice` and `tran_tt.txt` were written by the bench itself. Run
`signoff sim signoff/pixel.toml gain --corner tt --samples 0` and copy
`cells.spice` and `gain_tran.log` from `build/signoff/pixel.sim.gain/spec/gain/tt/`
unchanged, the log under the name `tran_tt.txt`, because the project's `.gitignore` leaves out `*.log`. The log was taken under the sign-off's ngspice settings (the
HSPICE compatibility mode), so its levels differ a little from a plain
ngspice run. The cross-check test uses them only as the pinned levels of an
operating point, which holds at any levels.
