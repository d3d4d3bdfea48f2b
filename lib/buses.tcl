# Bus orders

source [file join [file dirname [info script]] tech.tcl]

# Check a bus order against a primitive's buses
# The first bus lies nearest the devices, and each bus neighbours only the ones before and after it.

proc grove::bus_order {order buses} {
    if {[catch {llength $order} count] || $count == 0} {
        error "buses: '$order' is not a list of bus names, give an order of [join $buses {, }]"
    }
    foreach bus $order {
        if {$bus ni $buses} {
            error "buses: '$bus' is not a bus of this primitive, give an order of [join $buses {, }]"
        }
    }
    if {[llength [lsort -unique $order]] != $count} {
        error "buses: '$order' names a bus twice"
    }
    set missing [lmap bus $buses {expr {$bus in $order ? [continue] : $bus}}]
    if {[llength $missing]} {
        error "buses: '$order' leaves out [join $missing {, }]"
    }
    return $order
}

# Name the order in a cell name where it is not the default

proc grove::bus_suffix {order buses} {
    if {$order eq $buses} {
        return {}
    }
    return [list B[join $order x]]
}

# Check an order that may hold one shield bus on the rail's net
# A shield bus carries no strips and joins the rail only through the risers.

proc grove::shielded_order {order buses shield} {
    if {[catch {llength $order}]} {
        return [grove::bus_order $order $buses]
    }
    if {[llength [lsearch -all -exact $order $shield]] > 1} {
        error "buses: '$order' names the shield $shield twice"
    }
    grove::bus_order [lsearch -all -inline -not -exact $order $shield] $buses
    return $order
}
