# Logic testbench summaries

package require tcltest
namespace import tcltest::*
package require inuwel

set bench_log {ring periods 2.7026 ns and 2.9000 ns, seed 1
ok   zeros before any measurement = 0
FAIL corner run 0: n count against ring edges: got 46, expected 47
reset_unknowns = 2
failures = 1
inuwel_logic_tb.sv:452: $finish called at 7200000 (1ps)
}

test summary-1 {a known summary gives its numbers in the order asked} -body {
    inuwel::bench_summary $bench_log {failures reset_unknowns}
} -result {1 2}

test summary-2 {lines that only hold the name inside are no summary} -body {
    inuwel::bench_summary $bench_log {failures}
} -result 1

test summary-3 {a missing summary fails} -body {
    inuwel::bench_summary "ring periods 2.7 ns\nok   done in reset = 0\n" {failures}
} -returnCodes error -match glob -result {*prints no summary failures*}

test summary-4 {a garbled number fails} -body {
    inuwel::bench_summary "failures = 3x\n" {failures}
} -returnCodes error -match glob -result {*garbled summary 'failures = 3x'*}

test summary-5 {a summary without a number fails} -body {
    inuwel::bench_summary "failures =\n" {failures}
} -returnCodes error -match glob -result {*garbled*}

test summary-6 {a negative count fails} -body {
    inuwel::bench_summary "failures = -1\n" {failures}
} -returnCodes error -match glob -result {*garbled*}

test summary-7 {a summary printed twice fails} -body {
    inuwel::bench_summary "failures = 0\nfailures = 0\n" {failures}
} -returnCodes error -match glob -result {*2 times*}

test summary-8 {a leading zero is read as decimal} -body {
    inuwel::bench_summary "failures = 09\n" {failures}
} -result 9

cleanupTests
