# Search-pattern case files (`tests/cases/*.case`)

Written by `scripts/gen_patterns.tcl` (`make patterns`; options `-out DIR`, `-seed N`, default seed 1,
deterministic). Read and validated by `scripts/cases.tcl`:

    source scripts/cases.tcl
    cases::read tests/cases/near20_01.case   ;# -> dict, or an error "FILE:LINE: message"
    cases::list tests/cases ?-ci?            ;# sorted paths; -ci keeps the CI subset (and validates each)

The operand range (0.3..1.5 V, figures `range_lo`/`range_hi`) and the WTA margin (20 mV, figure
`wta_margin_mV`) are read from `spec/spec.tcl`; neither the generator nor the reader types them.

## File layout
One case per file, named `<name>.case`. Plain text, one field per line: a key, then its values
separated by spaces. Blank lines and lines starting with `#` are ignored. Voltages are decimal volts
printed with 3 decimals (1 mV grid).

    format 1
    name near20all_03
    kind near20all
    ci 1
    note winner word 7 at L1 0.480 V, all seven losers 0.020 V above
    mask none
    search 0.459 1.343 1.220 1.293
    word 0 0.872 1.343 1.234 1.220
    ...                                  (word 0 .. word 7, in order)
    winner 7
    l1 0.500 0.500 0.500 0.500 0.500 0.500 0.500 0.480

| field | values | meaning |
|---|---|---|
| `format` | `1` | version of this format |
| `name` | identifier | must equal the file name without `.case` |
| `kind` | one of the kinds below | what the case exercises |
| `ci` | `0` or `1` | `1`: in the small subset CI simulates at transistor level |
| `note` | free text (optional) | what the case is, for people |
| `mask` | `none` | **reserved for phase 2** (per-element don't-care). Today only `none` is accepted; any other value is rejected so no file silently relies on masking |
| `search` | 4 operands | the search vector, V |
| `word i` | index, then 4 operands | stored vector of word i (8 lines, i = 0..7 in order) |
| `winner` | word index 0..7, or `tie` | expected winner (0-based), see ties below |
| `l1` | 8 values | expected L1 distance of each word, V: sum over elements of abs(stored - search) |

Geometry is fixed at 8 words x 4 elements (`cases::nwords`, `cases::nelems`).

## Ties (`winner tie`)
When two or more words share the smallest L1 (the `allequal` kind: all eight words identical) there is
no unique winner. The file says `winner tie`, and a check must accept **any** word with the smallest L1;
`cases::read` returns these indices as `accept` (for a unique winner, `accept` is that one index). A check
should still require exactly one winner output (one-hot) and an encoded address equal to that word.

## Validation (`cases::read`)
Rejected with `FILE:LINE: message` (the line of the offending field; for a missing field, the last line
with "(end of file)"); nothing is clipped or rounded:
- unknown field, duplicate field (also a repeated `word i`), missing field, word lines out of order;
- a value that is not a decimal number, or not on the 1 mV grid;
- an operand outside the spec range, e.g. `tests/cases/x.case:9: operand 1.620 outside 0.300..1.500 V`;
- a vector with the wrong number of values (search, word: 4; l1: 8), or not 8 words;
- expected `l1` that disagrees with the vectors (compared exactly, in integer mV);
- a `winner` that is not the word with the smallest L1, `tie` where one word is nearest, an index where
  words tie, or a winner whose runner-up is less than the spec margin (20 mV) above it: below the margin
  the array owes no particular answer, so such a case cannot have an expected winner;
- a `kind` the vectors do not bear out (see the table), `name` not matching the file, `format` not 1,
  `ci` not 0/1, `mask` not `none`.

The returned dict holds the fields as written (`search`, `words` as a list of 8 lists, `l1`, volts as
3-decimal strings), plus `search_mV`, `words_mV`, `l1_mV` (integers), `accept`, `gap_mV` (runner-up minus
winner; 0 for a tie) and `file`.

## Kinds (default seed: 43 cases, 8 in the CI subset)
| kind | count | what, and what the reader enforces | ci |
|---|---|---|---|
| `exact` | 6 | one word equals the search (winner L1 = 0); exact_01 also puts the runner-up at exactly the margin | exact_01 |
| `near20` | 8 | runner-up exactly 20 mV (the margin) above the winner, other losers further; winner L1 stepped 0..1.2 V | near20_01 (L1 0), near20_08 (L1 1.2 V) |
| `near25` | 6 | runner-up exactly 25 mV (margin + 5 mV) above; winner L1 0..1.2 V | near25_01 |
| `near20all` | 6 | all seven losers exactly at the margin (the spec's worst near tie); winner L1 0..1.2 V | near20all_03 |
| `extreme` | 6 | operands reach both 0.3 V and 1.5 V: words on the range corners (01-03), near ties at the margin / 25 mV with every operand within 0.1 V of a range end (04-06) | extreme_04 |
| `random` | 8 | every operand uniform on the 1 mV grid over 0.3..1.5 V; redrawn until the winner leads by at least the margin | random_01 |
| `allequal` | 3 | all eight words identical, `winner tie` (search equal to them; random; all words 1.5 V vs search 0.3 V) | allequal_01 |

The CI subset's winners are words 0, 2, 3, 4, 5, 6, 7 and one tie, so the encoder sees seven of eight
addresses; the full set has every address 0..7 as a winner.

Losers' L1 may exceed 1.2 V (up to 4.8 V): the spec bounds only the winner's L1 (row `wta_margin`).
