# OpenSTA 3.1 takes a pin's delay from the arc that case analysis leaves enabled, but its slew
# from the greatest of all arcs into the pin, counting the conditional arcs whose when is false
# and the arcs from held side inputs. Below 1 V those can be several times slower than the
# active arc. Disabling the same arcs with set_disable_timing takes them out of the slew too.
# Source this after the SDC, once every set_case_analysis is in place.
proc disable_constant_arcs {} {
  set disabled {}
  foreach edges [get_timing_edges -of_objects [get_cells -hierarchical *]] {
    foreach edge $edges {
      if {[$edge is_disabled_constant]} {
        lappend disabled $edge
      }
    }
  }
  if {[llength $disabled]} {
    set_disable_timing $disabled
  }
  return [llength $disabled]
}
