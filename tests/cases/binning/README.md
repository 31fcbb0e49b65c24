# Binned readout bench cases

`good_run.txt` is the ngspice log that `blocks/pixel/binning.tcl` left when run by
`signoff sim signoff/pixel.toml binning --corner tt --samples 0` on the extracted group, with a full binned
range of 9840.472719565409 ke read from the design record of that build. It is kept as ngspice wrote it, under a
name that ends in `.txt`, because the project's `.gitignore` leaves out `*.log`.
`tests/binning.test` reads it back, and derives its missing, garbled, nan and repeated variants from it.
