# Corner reader tests

package require tcltest 2
::tcltest::configure -verbose {start pass error}
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib corners.tcl]
set scratch [file join $root build tests corners]
file mkdir $scratch
::tcltest::configure -tmpdir $scratch

namespace eval ::corners::test {
    namespace path ::pausize::corners
    namespace import ::tcltest::*
    variable root $::root
    variable limits [file join $root signoff integrator.limits.toml]

# Write a limits file with one corner and extra lines
proc limits_file {name body} {
    return [makeFile "kind = \"analog\"\n$body" $name]
}

# Signed-off corners
test corners-1.1 {the limits file gives its corners in file order} -body {
    load $limits
    names
} -result {tt ss_cold ff_hot}

test corners-1.2 {a corner holds its process, supply, temperature and parasitics} -body {
    load $limits
    set corner [get ss_cold]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
        [dict get $corner res] [dict get $corner cap]
} -result {ss 3.3 -20 high high}

test corners-1.3 {a corner without res and cap leaves them out} -body {
    load $limits
    set corner [get tt]
    list [dict get $corner process] [dict get $corner temp] \
        [dict exists $corner res] [dict exists $corner cap]
} -result {tt 27 0 0}

test corners-1.4 {strings keep escaped quotes and drop trailing comments} -body {
    set path [limits_file quoted.toml {
[[corner]]
name = "hot \"edge\"" # trailing comment
process = "ff"
vdd = 3.3
temp = 1_25
}]
    load $path
    set corner [get {hot "edge"}]
    list [dict get $corner name] [dict get $corner temp]
} -result {{hot "edge"} 125}

test corners-1.5 {arrays and inline tables read as lists and dicts} -body {
    set path [limits_file arrays.toml {
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "hot"
corners = ["tt", "ss_cold"] # trailing comment
at = {temp = [-40, 85], vdd = 3.0, load = ["1p", "4p"]}
}]
    set spec [lindex [dict get [parse $path] arrays spec] 0]
    list [dict get $spec corners] [dict get $spec at temp] [dict get $spec at vdd] [dict get $spec at load]
} -result {{tt ss_cold} {-40 85} 3.0 {1p 4p}}

test corners-1.6 {the locked limits with their settle_slow_hot row load} -body {
    load $limits
    set rows [dict get [parse $limits] arrays spec]
    set row [lsearch -inline -index 1 $rows settle_slow_hot]
    list [names] [dict get $row corners] [dict get $row at temp]
} -result {{tt ss_cold ff_hot} ss_cold 85}

# Corners that rows add at other temperatures
test corners-1.7 {the settle_slow_hot row adds ss_cold at 85 C after the signed-off corners} -body {
    load $limits
    set corner [get ss_cold_t85]
    list [derived] [all] [dict get $corner temp] [dict get $corner process] [dict get $corner cap] \
        [dict get $corner base] [exists ss_cold_t85] [names]
} -result {ss_cold_t85 {tt ss_cold ff_hot ss_cold_t85} 85 ss high ss_cold 1 {tt ss_cold ff_hot}}

# Write a limits file with two corners and one row at other temperatures
proc moved_file {name row} {
    return [limits_file $name "
\[\[corner\]\]
name = \"tt\"
process = \"tt\"
vdd = 3.3
temp = 27

\[\[corner\]\]
name = \"ss_cold\"
process = \"ss\"
vdd = 3.3
temp = -20

\[\[spec\]\]
name = \"moved\"
$row
"]
}

test corners-1.8 {a row without corners moves every corner, and a temperature of its own adds none} -body {
    load [moved_file every.toml "at = {temp = \[-20, 85\]}"]
    list [derived] [dict get [get tt_tm20] temp] [dict get [get ss_cold_t85] base]
} -result {{tt_tm20 tt_t85 ss_cold_t85} -20 ss_cold}

test corners-1.9 {a row at a fractional temperature gets a name without a dot} -body {
    load [moved_file fraction.toml "corners = \[\"tt\"\]\nat = {temp = \[85.5\]}"]
    derived
} -result tt_t85p5

test corners-2.15 {a row that moves more than the temperature fails} -body {
    load [moved_file supply.toml "at = {temp = \[85\], vdd = \[3.0\]}"]
} -returnCodes error -match glob -result {row 'moved' of '*supply.toml' moves temp, vdd, only temp is read}

test corners-2.16 {a row that names an unknown corner fails} -body {
    load [moved_file unknown.toml "corners = \[\"nokit\"\]\nat = {temp = \[85\]}"]
} -returnCodes error -match glob -result {row 'moved' of '*unknown.toml' names unknown corner 'nokit'}

test corners-2.17 {a row whose temperature is not a number fails} -body {
    load [moved_file hot.toml "at = {temp = \[\"hot\"\]}"]
} -returnCodes error -match glob -result {row 'moved' of '*hot.toml': temp hot is not a number}

# Faulty inputs
test corners-2.1 {an unknown corner fails and lists the known ones} -body {
    load $limits
    get nokit
} -returnCodes error -result {unknown corner 'nokit' (known: tt, ss_cold, ff_hot, ss_cold_t85)}

test corners-2.2 {a missing limits file fails} -body {
    load [file join $root signoff nokit.limits.toml]
} -returnCodes error -match glob -result {corner file '*nokit.limits.toml' is missing or unreadable}

test corners-2.3 {a garbled line fails with its line number} -body {
    load [limits_file garbled.toml "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"]
} -returnCodes error -match glob -result {*garbled.toml:4: cannot parse line 'process tt'}

test corners-2.4 {an unparsable value fails} -body {
    load [limits_file value.toml "\[\[corner\]\]\nname = \"tt\"\nvdd = 3.3V\n"]
} -returnCodes error -match glob -result {*value.toml:4: cannot parse value '3.3V'}

test corners-2.11 {a number with a leading zero fails} -body {
    load [limits_file octal.toml "\[\[corner\]\]\nname = \"tt\"\ntemp = 027\n"]
} -returnCodes error -match glob -result {*octal.toml:4: cannot parse value '027'}

test corners-2.5 {a corner without a temperature fails} -body {
    load [limits_file notemp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\n"]
} -returnCodes error -match glob -result {corner 1 of '*notemp.toml' has no 'temp'}

test corners-2.6 {a file without corners fails} -body {
    load [limits_file nocorner.toml "\[\[spec\]\]\nname = \"gain\"\n"]
} -returnCodes error -match glob -result {corner file '*nocorner.toml' has no \[\[corner\]\] tables}

test corners-2.7 {a corner given twice fails} -body {
    set one "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n"
    load [limits_file twice.toml "$one$one"]
} -returnCodes error -match glob -result {corner 'tt' appears twice in '*twice.toml'}

test corners-2.8 {a key given twice in one table fails} -body {
    load [limits_file twokeys.toml "\[\[corner\]\]\nname = \"tt\"\nname = \"ss\"\n"]
} -returnCodes error -match glob -result {*twokeys.toml:4: key 'name' is given twice}

test corners-2.9 {a supply that is not a number fails} -body {
    load [limits_file textvdd.toml \
        "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n"]
} -returnCodes error -match glob -result {corner 'tt' of '*textvdd.toml': vdd is not a number}

test corners-1.10 {a plain table reads as a table of its own} -body {
    set path [limits_file plain.toml "name = \"x\"\n\[library\]\ncells = \[\"integrator\"\]\n\[\[corner\]\]\nname = \"tt\"\n"]
    set parsed [parse $path]
    list [dict get $parsed top] [dict get $parsed tables library cells] [dict get [lindex [dict get $parsed arrays corner] 0] name]
} -result {{kind analog name x} integrator tt}

test corners-2.10 {a plain table given twice fails} -body {
    parse [limits_file plain_twice.toml "\[library\]\ncells = 1\n\[library\]\nlayout = 2\n"]
} -returnCodes error -match glob -result {*plain_twice.toml:4: table 'library' is given twice}

test corners-2.18 {a table header with unequal brackets fails} -body {
    parse [limits_file brackets.toml "\[\[corner\]\nname = \"tt\"\n"]
} -returnCodes error -match glob -result {*brackets.toml:2: unsupported table header '\[\[corner\]'}

test corners-2.12 {an array without its closing bracket fails} -body {
    load [limits_file open_array.toml "\[\[corner\]\]\nname = \"tt\"\ncorners = \[\"tt\", 1\n"]
} -returnCodes error -match glob -result {*open_array.toml:4: cannot parse value '\[\"tt\", 1'}

test corners-2.13 {an inline table without commas fails} -body {
    load [limits_file no_commas.toml "\[\[corner\]\]\nname = \"tt\"\nat = {temp = 85 vdd = 3.0}\n"]
} -returnCodes error -match glob -result {*no_commas.toml:4: cannot parse value '{temp = 85 vdd = 3.0}'}

test corners-2.14 {an inline table with a key given twice fails} -body {
    load [limits_file inline_twice.toml "\[\[corner\]\]\nname = \"tt\"\nat = {temp = 85, temp = 27}\n"]
} -returnCodes error -match glob -result {*inline_twice.toml:4: key 'temp' is given twice}

cleanupTests
}
namespace delete ::corners::test
