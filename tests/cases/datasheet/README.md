# Datasheet test case

run/ is shaped like a signoff output folder. Its pll rows hold each row's worst value, at its corner,
from the clean-clone CI run of 3fadfb0 (one value a row, so least and greatest equal the worst), and
its bench flow log the flow's figures of that run. Its cp files are those of `signoff run
signoff/cp.toml` on c93db8e's pump, trimmed in report.json to the verdict and the checks' figures.
area.spice is the area estimate's known answer, worked out in its comments.
