# flow: report_worst_slack took no corner

Symptom: the first run of flow/corner_slack.tcl (the final report's POST
hook) stopped the 6_report step with "[ERROR STA-0562]
report_worst_slack -corner is not a known keyword or flag", so the whole
`bash flow/run.sh` failed.

Cause: the OpenSTA in this OpenROAD (26Q2) names its analysis corners
scenes; report_worst_slack takes only -min, -max and -digits, and
report_checks takes -scenes.

Fix: the hook asks `sta::worst_slack -scene NAME -max` and `-min` for each
of CORNERS and writes the values itself, and its path listing uses
report_checks -scenes. Next run: slack_slow_ns 0.3519, slack_fast_ns 0.1138
(`bash flow/run.sh`, extracted by OpenRCX).
