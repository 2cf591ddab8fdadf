# Planted fault: trim groups in reverse bit order

The planted fault trim_bit_order wires the middle set's trim groups in reverse bit order (the group of weight 2^k takes code bit 4-k) and was caught by rlm_trained, the trained optical RLM of the model bench, at ss_100c alone (92.88 % against 95 % in the CI run of commit c491aed).

## The patch stopped applying

When the trim legs were widened to meet the per-level trim rows, the lines around each trim group's gate label changed, and in the CI run of commit d8c347c the fault's patch failed on 5 of its 17 hunks. The faults check then reported an error, not a catch. The patch was made again on the new schematic with the same 36 label changes, and `tests/test_fault_patches.py` now checks that every planted patch applies to the sources and that its first line says it is a deliberate test bug, so a source change that moves a patch's lines fails `make test`.

## Training no longer misses the reversed order

On the widened trim legs the model bench, run on a patched copy of commit d8c347c (schematic tables, model), trained the reversed bits to codes 14/14 and reached 97.17, 96.37 and 97.94 % at tt_25c, ss_100c and ff_0c, worst of the nominal case and the eight seeds. Each trim step is now 1.9 to 2.9 % of the middle eye in place of 1.3 to 1.9 %, and the neighbourhood search finds a pair of codes whose levels lie close enough to the linear ones even though the codes no longer move the levels in order. The trained RLM row therefore did not catch this slip any more, and it stood on the pending list as a listed miss. With the per-fin device loads (device-loads.md) training on the reversed bits reached 94.7 % at ss_100c in the CI run of commit 9410c78, below the row's 95 %, so the row catches the slip again at that corner alone and the listed miss was taken off the list.

## Held to the trim row

With the bits reversed, code 16 drives only the smallest trim group up, so one middle level moves by a single step between code 16 and code 0. The driver bench on the same patched copy measured trim_level_down at 4.5 % at ss_100c and 7.9 % at tt_25c against 25 % (schematic), and trim_range_down at 9.0 and 16.1 %. A second planted fault, trim_bit_order_level, applies the same patch and must fail trim_level_down.
