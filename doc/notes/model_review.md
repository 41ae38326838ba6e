# Real-number model: faults found in review

## 1. Failures

A review of the model, the trim and the self-test, worked case by case in Icarus and Python, showed five faults (design review, rows R24 to R28):

- A parameter row with a read SNM of 0 or below made a read return its word and only then lose it. March C- cannot see that deceptive read-destructive fault, so the trim and the model_march row passed on a cell that every read disturbs.
- A row with a decimal code, an eighth column or a unit suffix was read with its columns shifted, or silently, because `$sscanf` stops at the first character that does not fit.
- A read that failed inside the last access's cycle still showed the earlier read's data when that arrived. A late arrival was judged against the last period alone, so an early edge after a regular run saw the old word.
- The trim added the guard step without marching the guard code.
- With a chosen code above 1, the macro bench's read at code 1 counted in rows that hold the chosen code and the slower ones.

The fix for the second fault then refused a comment after a row, which the file format allows, because the comment's first word became an eighth token.

## 2. Fix

A read whose SNM is not positive fails, is counted and loses its word. A row must hold exactly seven whole tokens once any comment is cut off, with an integer supply and code and five plain numbers. q goes to X at every read edge, and data that has not arrived by the next edge, whatever the period, is overwritten with X and counted. The trim marches the guard code and fails when it does not pass. The macro bench prints reads below the chosen code apart. Each case has a test in `tests/test_model.py`, and none of these changes moved a figure of the CI run (bist and model benches, all five corners).
