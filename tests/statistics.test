package require tcltest
namespace import ::tcltest::*

source study/statistics.tcl

# a figure to three decimals
proc fixed {value} { format %.3f $value }

# a result dict with its floating figures to three decimals
proc rounded {figures} {
    dict map {key value} $figures { if {$key in {count missing}} { set value } else { fixed $value } }
}

# delays of two blocks, vector 2 missing in the first and vector 3 in the second
set first {10 12 {} 15 9 11}
set second {8 11 7 {} 9 8}

test statistics-1.1 {mean and median of an odd list, in both orders} -body {
    list [statistics::mean {1 2 6}] [statistics::median {1 2 6}] \
        [statistics::mean {6 2 1}] [statistics::median {6 2 1}]
} -result {3.0 2.0 3.0 2.0}

test statistics-1.2 {the median of an even list is the mean of the middle two, in both orders} -body {
    list [statistics::mean {1 2 6 9}] [statistics::median {1 2 6 9}] \
        [statistics::mean {9 6 2 1}] [statistics::median {9 6 2 1}]
} -result {4.5 4.0 4.5 4.0}

test statistics-1.3 {sample deviation and standard error of 2 4 4 4 5 5 7 9} -body {
    set values {2 4 4 4 5 5 7 9}
    list [fixed [statistics::mean $values]] [fixed [statistics::deviation $values]] \
        [fixed [statistics::error $values]]
} -result {5.000 2.138 0.756}

test statistics-1.4 {the deviation of two values uses n - 1} -body {
    list [fixed [statistics::deviation {1 3}]] [fixed [statistics::error {3 1}]]
} -result {1.414 1.000}

test statistics-2.1 {an empty list fails for every summary} -body {
    lmap name {mean median deviation error} {
        catch {statistics::$name {}}
    }
} -result {1 1 1 1}

test statistics-2.2 {a garbled entry fails} -body {
    statistics::mean {1 4x 3}
} -returnCodes error -result {statistics: not a finite number: "4x"}

test statistics-2.3 {nan fails, though Tcl reads it as a double} -body {
    statistics::median {1 nan 3}
} -returnCodes error -result {statistics: not a finite number: "nan"}

test statistics-2.4 {inf fails} -body {
    list [catch {statistics::mean {1 inf}}] [catch {statistics::deviation {-Inf 2}}]
} -result {1 1}

test statistics-2.5 {a missing figure is refused where no "" is expected} -body {
    statistics::mean {1 {} 3}
} -returnCodes error -result {statistics: not a finite number: ""}

test statistics-2.6 {deviation and error need two values} -body {
    list [catch {statistics::deviation {5}} message] $message [catch {statistics::error {5}}]
} -result {1 {statistics: 1 values where at least 2 are needed} 1}

test statistics-3.1 {figures count the missing entries and summarize the rest} -body {
    rounded [statistics::figures {5 {} 1 {} 3 4}]
} -result {count 4 mean 3.250 median 3.500 missing 2}

test statistics-3.2 {figures without a missing entry} -body {
    statistics::figures {2 8}
} -result {count 2 mean 5.0 median 5.0 missing 0}

test statistics-3.3 {a single figure is enough} -body {
    statistics::figures {{} 7 {}}
} -result {count 1 mean 7.0 median 7.0 missing 2}

test statistics-3.4 {figures with every entry missing fail} -body {
    statistics::figures {{} {}}
} -returnCodes error -result {statistics: no figures among 2 entries}

test statistics-3.5 {figures with a garbled entry fail} -body {
    statistics::figures {1 {} NaN}
} -returnCodes error -result {statistics: not a finite number: "NaN"}

# pairs (10 8) (12 11) (9 9) (11 8): differences 2 1 0 3, mean 1.5, deviation sqrt(5/3)
# and error 0.645, medians 10.5 and 8.5
test statistics-4.1 {only vectors with both figures are paired} -body {
    dict filter [rounded [statistics::paired $first $second]] key count mean mean_error median
} -result {count 4 mean 1.500 mean_error 0.645 median 2.000}

test statistics-4.2 {swapping the blocks negates the differences and keeps the errors} -body {
    set forward [statistics::paired $first $second]
    set backward [statistics::paired $second $first]
    list [expr {[dict get $backward mean] == -[dict get $forward mean]}] \
        [expr {[dict get $backward median] == -[dict get $forward median]}] \
        [expr {[dict get $backward mean_error] == [dict get $forward mean_error]}]
} -result {1 1 1}

test statistics-4.3 {the median difference is of the medians, not the median of differences} -body {
    dict get [statistics::paired {1 2 9} {0 5 6}] median
} -result -3.0

test statistics-5.1 {the bootstrap error is the same on a second call} -body {
    set once [dict get [statistics::paired $first $second] median_error]
    statistics::paired {1 5 2 8} {3 3 9 1}
    set twice [dict get [statistics::paired $first $second] median_error]
    list [expr {$once == $twice}] [expr {$once > 0}]
} -result {1 1}

test statistics-5.2 {the bootstrap error is exactly 0 when every difference is the same} -body {
    dict get [statistics::paired {3 5 8 10 4} {1 3 6 8 2}] median_error
} -result 0.0

test statistics-5.3 {the bootstrap leaves rand() alone} -body {
    expr {srand(7)}
    set expected [expr {rand()}]
    expr {srand(7)}
    statistics::paired $first $second
    expr {rand() == $expected}
} -result 1

test statistics-5.4 {the bootstrap error is of the order of the spread} -body {
    set error [dict get [statistics::paired $first $second] median_error]
    expr {$error > 0.1 && $error < 3}
} -result 1

test statistics-6.1 {lists of unequal length fail} -body {
    statistics::paired {1 2 3} {1 2}
} -returnCodes error -result {statistics: 3 entries against 2}

test statistics-6.2 {a single pair fails} -body {
    statistics::paired {1 {} 3} {2 4 {}}
} -returnCodes error -result {statistics: need at least 2 paired vectors, got 1}

test statistics-6.3 {a garbled entry fails, even where the other block has no figure} -body {
    statistics::paired {1 2 x3} {2 4 {}}
} -returnCodes error -result {statistics: not a finite number: "x3"}

test statistics-6.4 {nan in the second block fails} -body {
    statistics::paired {1 2 3} {2 nan 4}
} -returnCodes error -result {statistics: not a finite number: "nan"}

test statistics-7.1 {a difference just past two errors is resolved, either sign} -body {
    list [statistics::verdict 1.001 0.5] [statistics::verdict -1.001 0.5]
} -result {resolved resolved}

test statistics-7.2 {a difference just short of two errors is not resolved, either sign} -body {
    list [statistics::verdict 0.999 0.5] [statistics::verdict -0.999 0.5]
} -result {{not resolved} {not resolved}}

test statistics-7.3 {exactly two errors is resolved} -body {
    statistics::verdict -1 0.5
} -result resolved

test statistics-7.4 {no difference is never resolved, even with no error} -body {
    list [statistics::verdict 0 0] [statistics::verdict 0.001 0]
} -result {{not resolved} resolved}

test statistics-7.5 {a negative error fails} -body {
    statistics::verdict 1 -0.001
} -returnCodes error -result {statistics: negative error -0.001}

test statistics-7.6 {a garbled error or difference fails} -body {
    list [catch {statistics::verdict 1 abc}] [catch {statistics::verdict {} 0.5}] \
        [catch {statistics::verdict 1 nan}]
} -result {1 1 1}

test statistics-8.1 {100 fJ at 2 ns is 400 fJ ns^2, and the delay counts twice} -body {
    list [statistics::edp 100 2] [statistics::edp 100 4] [statistics::edp 200 2]
} -result {400 1600 800}

test statistics-8.2 {edp of fractional figures} -body {
    fixed [statistics::edp 12.5 0.4]
} -result 2.000

test statistics-8.3 {edp with a garbled figure fails} -body {
    list [catch {statistics::edp 100 2ns}] [catch {statistics::edp {} 2}] \
        [catch {statistics::edp 100 inf}]
} -result {1 1 1}

cleanupTests
