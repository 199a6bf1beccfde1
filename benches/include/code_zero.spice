* Trim code at zero and comparator clock stopped, each pin through 100 ohm

RTRIM6 TRIM6 0 100
RTRIM5 TRIM5 0 100
RTRIM4 TRIM4 0 100
RTRIM3 TRIM3 0 100
RTRIM2 TRIM2 0 100
RTRIM1 TRIM1 0 100
RTRIM0 TRIM0 0 100
RCMPEN CMP_EN 0 100
