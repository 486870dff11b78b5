# Known misses

Test cases that fail today stay in the suites and are listed here with their reason. CI prints
this file and does not fail on the cases below.

| case | what fails | reason |
|---|---|---|
