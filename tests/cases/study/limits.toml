# Corners of the study report tests. The reason is invented.
[[corner]]
name = "tt_025C_1v80"

[[corner]]
name = "ss_100C_1v60"
unlike_kit = "the case models give delays 10% shorter than the case kit"
