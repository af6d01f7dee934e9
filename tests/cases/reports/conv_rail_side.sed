# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of
# studies/conv_reading/conv_reading.sh: the rail reading's v1n is taken as switching when it
# stays under VDD/2 instead of over it. The conv_reading cases must then fail; the study never
# reads this file.
s|if (\$2 > vdd / 2) sw = 1|if ($2 < vdd / 2) sw = 1|
