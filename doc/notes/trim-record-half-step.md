# Trim record without the half step

## Failure

Once the model took the half pin, the trim-search record printed residual_model_error_max_mv = 1.09 mV, the largest gap between a draw's residual and the model's offset at its final code. That figure is meant to show only settling, and it equalled the model's fitted half step (step_h = 1.09229 mV at tt) to the last digit. The record also still printed that the half bit was left unconnected.

## Cause

The expected residual was the offset at the final code alone, written when half ended on an unconnected bridge output. With half wired to the model, every finished draw carries the half step on top.

## Fix

scripts/trim_record.py reads step_h from the fitted card, checks that half follows done through the offset window, and adds the half step to every finished draw's expected residual. The same 500 draws now give residual_model_error_max_mv = 5e-11 mV (`python3 scripts/records.py collect` on the records of commit 6af43e6), and the committed record files did not change.
