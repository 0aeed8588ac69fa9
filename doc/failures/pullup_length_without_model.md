# Pull-up length with no valid slow model

The first bit cell had a 0.42/0.5 um pfet_01v8_hvt pull-up. At the ss corner ngspice stopped in BSIM4 parameter checking of phighvt_model.46 (Dsub and Pclm negative), at -40 C and at 85 C alike, so no bench with the array could run at ss_cold. The other corners ran.

Cause: the kit's model bins for that geometry are not valid at ss.

Fix: the pull-up moved to 0.65 um, the nearest length that all corners accept; 0.6 um fails the same way. On 2026-12-25, every one of the 25 distinct (model, W, L) in the leaf cells' netlists, as built by the CI run of that day, was solved at an operating point at the five corners at -40 C and at 85 C, one device a geometry (a scratch deck, not committed). None of the ten runs printed a BSIM4 parameter error. The same deck with the pull-up put back to 0.5 um printed the Dsub and Pclm errors at ss and 85 C. The longer device leaks no more and makes writes easier.
