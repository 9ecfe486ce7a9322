# Generator parameter checks

package require tcltest
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cosyguard

namespace eval ::cosyguard::test::params {
    namespace import ::tcltest::test ::tcltest::cleanupTests

    # Call each check on a valid set, later arguments overriding earlier ones
    proc ring {args} {
        cosyguard::guard_ring_params [list -type p -box {0 0 2 2} {*}$args]
    }
    proc diode {cell args} {
        cosyguard::diode_params $cell [list -fingers 2 -width 1 -length 10 {*}$args]
    }
    proc clamp {args} {
        cosyguard::clamp_params [list -fingers 4 -width 5 -length 0.5 {*}$args]
    }

    # Record Magic commands instead of running them. The stand-ins live in the
    # cosyguard namespace because a global one would hide the Tcl builtin load.
    variable magic {load select erase box paint label port getcell}
    proc stand_in_for_magic {} {
        variable magic
        variable drawn {}
        foreach command $magic {
            proc ::cosyguard::$command {args} [list lappend [namespace current]::drawn $command]
        }
    }
    proc remove_stand_ins {} {
        variable magic
        foreach command $magic { rename ::cosyguard::$command {} }
    }

    # Accept each ring parameter at its limits
    foreach {parameter value expected} {
        type   p      p
        type   n      n
        oxide  thin   thin
        oxide  thick  thick
        width  0.29   290
        width  20     20000
        pitch  0.34   340
        pitch  20     20000
    } {
        test guard_ring-$parameter-$value "guard_ring -$parameter $value is accepted" -body {
            dict get [ring -$parameter $value] $parameter
        } -result $expected
    }

    # Reject ring values past each limit and garbled ones
    foreach {parameter range values} {
        type   {one of p, n}                           {x P {p n}}
        oxide  {one of thin, thick}                    {medium thin2}
        width  {from 0.29 to 20 on the 0.005 um grid}  {0.285 20.005 abc 1.0.0 0.4123 0.412}
        pitch  {from 0.34 to 20 on the 0.005 um grid}  {0.335 20.005 abc 1.0.0 0.4123 0.343}
    } {
        foreach value $values {
            test guard_ring-$parameter-$value "guard_ring -$parameter $value is rejected" -body {
                ring -$parameter $value
            } -returnCodes error -match glob -result "guard_ring: -$parameter must be *$range*"
        }
    }

    # Accept boxes at the coordinate limits and at the smallest inner size
    foreach {box expected} {
        {0 0 2 2}                {0 0 2000 2000}
        {-5000 -5000 5000 5000}  {-5000000 -5000000 5000000 5000000}
        {0 0 0.3 0.47}           {0 0 300 470}
        {0 0 0.47 0.3}           {0 0 470 300}
    } {
        test guard_ring-box-[join $box ,] "guard_ring -box {$box} is accepted" -body {
            dict get [ring -box $box] box
        } -result $expected
    }

    # Reject boxes that are empty, inverted, short, long, off the grid or not numbers
    set box_range {four lengths in um, x0 y0 x1 y1, each from -5000 to 5000 on the 0.005 um grid with x1 - x0 and y1 - y0 at least 0.3 and an area of at least 0.14 um2}
    foreach {name box} {
        hole-tall-short  {0 0 0.3 0.465}
        hole-wide-short  {0 0 0.465 0.3}
        hole-square      {0 0 0.3 0.3}
        x-just-short     {0 0 0.295 0.3}
        y-just-short     {0 0 0.3 0.295}
        x1-equal-x0      {0 0 0 2}
        x1-below-x0      {1 0 0 2}
        y1-equal-y0      {0 2 2 2}
        y1-below-y0      {0 2 2 1}
        three-numbers    {0 0 2}
        five-numbers     {0 0 2 2 2}
        not-a-number     {0 0 2 abc}
        not-a-list       "0 0 2 \{2"
        past-low-limit   {-5000.005 0 2 2}
        past-high-limit  {0 0 2 5000.005}
        off-grid         {0 0 2.0001 2}
    } {
        test guard_ring-box-$name "guard_ring -box {$box} is rejected" -body {
            ring -box $box
        } -returnCodes error -match glob -result "guard_ring: -box must be $box_range*"
    }

    # Reject a ring without its type or box
    test guard_ring-missing-type "guard_ring without -type is rejected" -body {
        cosyguard::guard_ring_params {-box {0 0 2 2}}
    } -returnCodes error -match glob -result {guard_ring: missing parameter -type *one of p, n*}
    test guard_ring-missing-box "guard_ring without -box is rejected" -body {
        cosyguard::guard_ring_params {-type p}
    } -returnCodes error -match glob -result {guard_ring: missing parameter -box *from -5000 to 5000*}

    # Reject an unknown name and an odd-length list
    test guard_ring-unknown "guard_ring names every allowed parameter" -body {
        ring -colour red
    } -returnCodes error -match glob -result {guard_ring: unknown parameter '-colour'; allowed: -type, -oxide, -box, -width, -pitch}
    test guard_ring-odd "guard_ring rejects a value without its name" -body {
        cosyguard::guard_ring_params {-type p -box {0 0 2 2} -width}
    } -returnCodes error -match glob -result {guard_ring: parameters must come in -name value pairs*}

    foreach cell {diode_pw2nd_array diode_pd2nw_array} {

        # Accept each diode parameter at its limits
        foreach {parameter value expected} {
            fingers          1     1
            fingers          200   200
            width            0.5   500
            width            10    10000
            length           1     1000
            length           100   100000
            spacing          0.27  270
            spacing          2     2000
            finger_contacts  1     1
            ring_width       0.41  410
            ring_width       5     5000
            ring_pitch       0.34  340
            ring_pitch       20    20000
            bus_width        0.5   500
            bus_width        50    50000
        } {
            test $cell-$parameter-$value "$cell -$parameter $value is accepted" -body {
                dict get [diode $cell -$parameter $value] $parameter
            } -result $expected
        }

        # Reject diode values past each limit and garbled ones
        foreach {parameter range values} {
            fingers          {an integer from 1 to 200}              {0 201 abc 2.5}
            width            {from 0.5 to 10 on the 0.005 um grid}   {0.495 10.005 abc 1.0.0 1.4123 0.502}
            length           {from 1 to 100 on the 0.005 um grid}    {0.995 100.005 abc 1.0.0 1.4123 1.002}
            spacing          {from 0.27 to 2 on the 0.005 um grid}   {0.265 2.005 abc 0.4123 0.272}
            finger_contacts  {an integer from 0 to 10000}            {-1 10001 abc 1.5}
            ring_width       {from 0.41 to 5 on the 0.005 um grid}   {0.405 5.005 abc 0.4123}
            ring_pitch       {from 0.34 to 20 on the 0.005 um grid}  {0.335 20.005 abc 0.4123}
            bus_width        {from 0.5 to 50 on the 0.005 um grid}   {0.495 50.005 1.0.0 1.4123}
        } {
            foreach value $values {
                test $cell-$parameter-$value "$cell -$parameter $value is rejected" -body {
                    diode $cell -$parameter $value
                } -returnCodes error -match glob -result "$cell: -$parameter must be *$range*"
            }
        }

        # Reject a diode array without each required parameter
        foreach {parameter range arguments} {
            fingers  {an integer from 1 to 200}             {-width 1 -length 10}
            width    {from 0.5 to 10 on the 0.005 um grid}  {-fingers 2 -length 10}
            length   {from 1 to 100 on the 0.005 um grid}   {-fingers 2 -width 1}
        } {
            test $cell-missing-$parameter "$cell without -$parameter is rejected" -body {
                cosyguard::diode_params $cell $arguments
            } -returnCodes error -match glob -result "$cell: missing parameter -$parameter *$range*"
        }

        # Reject an unknown name and an odd-length list
        test $cell-unknown "$cell names every allowed parameter" -body {
            diode $cell -colour red
        } -returnCodes error -match glob -result "$cell: unknown parameter '-colour'; allowed: -fingers, -width, -length, -spacing, -finger_contacts, -ring_width, -ring_pitch, -bus_width"
        test $cell-odd "$cell rejects a value without its name" -body {
            cosyguard::diode_params $cell {-fingers 2 -width 1 -length}
        } -returnCodes error -match glob -result "$cell: parameters must come in -name value pairs*"

        # Fit contacts of 0.17 um at 0.34 um pitch in length - 0.16 um.
        # At 2.03 um the span is 1.87 um and six contacts fill it exactly.
        set most [expr {(2030 - 160 - 170) / 340 + 1}]
        test $cell-contacts-fill "$cell -finger_contacts 0 takes all $most that fit" -body {
            dict get [diode $cell -length 2.03 -finger_contacts 0] finger_contacts
        } -result $most
        test $cell-contacts-most "$cell takes $most contacts at -length 2.03" -body {
            dict get [diode $cell -length 2.03 -finger_contacts $most] finger_contacts
        } -result $most
        test $cell-contacts-past "$cell rejects [expr {$most + 1}] contacts at -length 2.03" -body {
            diode $cell -length 2.03 -finger_contacts [expr {$most + 1}]
        } -returnCodes error -match glob -result "$cell: -finger_contacts must be *from 1 to $most *"

        # Shorten by one grid step and lose a contact
        set fewer [expr {(2025 - 160 - 170) / 340 + 1}]
        test $cell-contacts-short "$cell rejects $most contacts at -length 2.025" -body {
            diode $cell -length 2.025 -finger_contacts $most
        } -returnCodes error -match glob -result "$cell: -finger_contacts must be *from 1 to $fewer *"
    }

    # Reject NaN, which Tcl accepts as a double and which fails every comparison
    test diode_pw2nd_array-width-NaN "diode_pw2nd_array -width NaN is rejected" -body {
        diode diode_pw2nd_array -width NaN
    } -returnCodes error -match glob -result {diode_pw2nd_array: -width must be *from 0.5 to 10*}

    # Accept each clamp parameter at its limits
    foreach {parameter value expected} {
        fingers          2     2
        fingers          64    64
        blocks           1     1
        blocks           64    64
        rows             1     1
        rows             8     8
        width            1     1000
        width            26    26000
        length           0.5   500
        length           10    10000
        stripe           0.41  410
        stripe           4     4000
        drain_contacts   1     1
        source_contacts  1     1
        ring_width       0.41  410
        ring_width       5     5000
        body_pitch       0.34  340
        body_pitch       20    20000
        bus_width        0.5   500
        bus_width        50    50000
    } {
        test clamp_nfet-$parameter-$value "clamp_nfet -$parameter $value is accepted" -body {
            dict get [clamp -$parameter $value] $parameter
        } -result $expected
    }

    # Reject clamp values past each limit and garbled ones
    foreach {parameter range values} {
        fingers          {an integer from 2 to 64}               {0 66 abc 4.0}
        blocks           {an integer from 1 to 64}               {0 65 abc}
        rows             {an integer from 1 to 8}                {0 9 abc}
        width            {from 1 to 26 on the 0.005 um grid}     {0.995 26.005 abc 1.0.0 5.4123 5.002}
        length           {from 0.5 to 10 on the 0.005 um grid}   {0.495 10.005 abc 0.4123 0.502}
        stripe           {from 0.41 to 4 on the 0.005 um grid}   {0.405 4.005 abc 0.4123}
        drain_contacts   {an integer from 0 to 10000}            {-1 10001 abc}
        source_contacts  {an integer from 0 to 10000}            {-1 10001 abc}
        ring_width       {from 0.41 to 5 on the 0.005 um grid}   {0.405 5.005 abc 0.4123}
        body_pitch       {from 0.34 to 20 on the 0.005 um grid}  {0.335 20.005 abc 0.4123}
        bus_width        {from 0.5 to 50 on the 0.005 um grid}   {0.495 50.005 1.0.0 1.4123}
    } {
        foreach value $values {
            test clamp_nfet-$parameter-$value "clamp_nfet -$parameter $value is rejected" -body {
                clamp -$parameter $value
            } -returnCodes error -match glob -result "clamp_nfet: -$parameter must be *$range*"
        }
    }

    # Reject a clamp without each required parameter
    foreach {parameter range arguments} {
        fingers  {an integer from 2 to 64}              {-width 5 -length 0.5}
        width    {from 1 to 26 on the 0.005 um grid}    {-fingers 4 -length 0.5}
        length   {from 0.5 to 10 on the 0.005 um grid}  {-fingers 4 -width 5}
    } {
        test clamp_nfet-missing-$parameter "clamp_nfet without -$parameter is rejected" -body {
            cosyguard::clamp_params $arguments
        } -returnCodes error -match glob -result "clamp_nfet: missing parameter -$parameter *$range*"
    }

    # Reject an unknown name and an odd-length list
    test clamp_nfet-unknown "clamp_nfet names every allowed parameter" -body {
        clamp -colour red
    } -returnCodes error -match glob -result "clamp_nfet: unknown parameter '-colour'; allowed: -fingers, -blocks, -rows, -width, -length, -stripe, -drain_contacts, -source_contacts, -ring_width, -body_pitch, -bus_width"
    test clamp_nfet-odd "clamp_nfet rejects a value without its name" -body {
        cosyguard::clamp_params {-fingers 4 -width 5 -length}
    } -returnCodes error -match glob -result "clamp_nfet: parameters must come in -name value pairs*"

    # Accept even finger counts and reject odd ones
    test clamp_nfet-fingers-even "clamp_nfet -fingers 62 is accepted" -body {
        dict get [clamp -fingers 62] fingers
    } -result 62
    foreach value {3 63} {
        test clamp_nfet-fingers-odd-$value "clamp_nfet -fingers $value is rejected" -body {
            clamp -fingers $value
        } -returnCodes error -match glob -result {clamp_nfet: -fingers must be an even integer from 2 to 64*}
    }

    # Fit contacts of 0.17 um at 0.34 um pitch in width - 0.16 um.
    # At 5 um the span is 4.84 um, which holds 14 contacts.
    set most [expr {(5000 - 160 - 170) / 340 + 1}]
    foreach parameter {drain_contacts source_contacts} {
        test clamp_nfet-$parameter-fill "clamp_nfet -$parameter 0 takes all $most that fit" -body {
            dict get [clamp -$parameter 0] $parameter
        } -result $most
        test clamp_nfet-$parameter-most "clamp_nfet takes $most -$parameter at -width 5" -body {
            dict get [clamp -$parameter $most] $parameter
        } -result $most
        test clamp_nfet-$parameter-past "clamp_nfet rejects [expr {$most + 1}] -$parameter at -width 5" -body {
            clamp -$parameter [expr {$most + 1}]
        } -returnCodes error -match glob -result "clamp_nfet: -$parameter must be *from 1 to $most *"
    }

    # Take a cell name out of an argument list
    test take_name-takes "take_name returns the name and drops it from the list" -body {
        set arguments {-fingers 2 -name Cell_9 -width 1}
        list [cosyguard::take_name clamp_nfet arguments] $arguments
    } -result {Cell_9 {-fingers 2 -width 1}}
    test take_name-one-letter "take_name accepts a one-letter name" -body {
        set arguments {-name a}
        cosyguard::take_name clamp_nfet arguments
    } -result a

    # Reject a missing name, a name of the wrong form and an odd-length list
    foreach {name arguments} {
        missing        {-fingers 2}
        empty          {-name {}}
        leading-digit  {-name 9cell}
        hyphen         {-name cell-a}
        space          {-name {cell a}}
    } {
        test take_name-$name "take_name rejects [list $arguments]" -body {
            cosyguard::take_name clamp_nfet arguments
        } -returnCodes error -match glob -result {clamp_nfet: -name must be a cell name of letters, digits and underscores*}
    }
    test take_name-odd "take_name rejects a value without its name" -body {
        set arguments {-name a -fingers}
        cosyguard::take_name clamp_nfet arguments
    } -returnCodes error -match glob -result {clamp_nfet: parameters must come in -name value pairs*}

    # Stop each generator at a bad parameter before any Magic command
    foreach {generator label arguments pattern} {
        guard_ring         width    {-name ring -type p -box {0 0 2 2} -width 0.285}
                                    {guard_ring: -width must be *from 0.29 to 20*}
        guard_ring         name     {-name {ring a} -type p -box {0 0 2 2}}
                                    {guard_ring: -name must be a cell name of letters, digits and underscores*}
        guard_ring         no-name  {-type p -box {0 0 2 2}}
                                    {guard_ring: -name must be a cell name of letters, digits and underscores*}
        diode_pw2nd_array  fingers  {-name diode -fingers 0 -width 1 -length 10}
                                    {diode_pw2nd_array: -fingers must be *from 1 to 200*}
        diode_pw2nd_array  name     {-name 9diode -fingers 2 -width 1 -length 10}
                                    {diode_pw2nd_array: -name must be a cell name of letters, digits and underscores*}
        diode_pd2nw_array  length   {-name diode -fingers 2 -width 1 -length 0.995}
                                    {diode_pd2nw_array: -length must be *from 1 to 100*}
        diode_pd2nw_array  name     {-fingers 2 -width 1 -length 10}
                                    {diode_pd2nw_array: -name must be a cell name of letters, digits and underscores*}
        clamp_nfet         fingers  {-name clamp -fingers 3 -width 5 -length 0.5}
                                    {clamp_nfet: -fingers must be an even integer from 2 to 64*}
        clamp_nfet         name     {-name clamp-a -fingers 4 -width 5 -length 0.5}
                                    {clamp_nfet: -name must be a cell name of letters, digits and underscores*}
    } {
        test $generator-stops-$label "$generator [list $arguments] stops before drawing" -setup {
            stand_in_for_magic
        } -body {
            catch {cosyguard::$generator {*}$arguments} outcome
            list $outcome $drawn
        } -cleanup {
            remove_stand_ins
        } -match glob -result [list $pattern {}]
    }

    # Reach load with a valid set, which shows that the stand-ins record
    foreach {generator arguments} {
        guard_ring         {-name ring -type p -box {0 0 2 2}}
        diode_pw2nd_array  {-name diode -fingers 2 -width 1 -length 10}
        diode_pd2nw_array  {-name diode -fingers 2 -width 1 -length 10}
        clamp_nfet         {-name clamp -fingers 4 -width 5 -length 0.5}
    } {
        test $generator-draws "$generator [list $arguments] reaches Magic with load" -setup {
            stand_in_for_magic
        } -body {
            cosyguard::$generator {*}$arguments
            lindex $drawn 0
        } -cleanup {
            remove_stand_ins
        } -result load
    }

    cleanupTests
}
namespace delete ::cosyguard::test::params
