.control
* the value of a dc source that holds a node at a set level, by the Illinois variant of false position
* the deck sets the variables hold_source and hold_node, and in the const plot the vectors hold_level,
* source_low and source_high; the search keeps its state there too, so that it outlives each op
setplot const
let error_low = 0
let error_high = 0
let source_next = 0
let error_next = 0
let retained = 0
let hold_steps = 0

alter @$hold_source[dc] = source_low
op
let error_low = v($hold_node) - hold_level
alter @$hold_source[dc] = source_high
op
let error_high = v($hold_node) - hold_level
if error_low * error_high gt 0
  echo "Error: the held node does not reach its level over the source's range"
else
  repeat 60
    let source_next = (source_low * error_high - source_high * error_low) / (error_high - error_low)
    alter @$hold_source[dc] = source_next
    op
    let error_next = v($hold_node) - hold_level
    let hold_steps = hold_steps + 1
    if abs(error_next) lt 0.2e-3
      break
    end
    * an end kept twice has its error halved, so that a flat tail cannot stall the search
    if error_next * error_high gt 0
      let source_high = source_next
      let error_high = error_next
      if retained eq -1
        let error_low = error_low / 2
      end
      let retained = -1
    else
      let source_low = source_next
      let error_low = error_next
      if retained eq 1
        let error_high = error_high / 2
      end
      let retained = 1
    end
  end
  let hold_error_mv = error_next * 1000
  echo "hold_source_v = $&source_next"
  echo "hold_error_mv = $&hold_error_mv"
  echo "hold_steps = $&hold_steps"
end
.endc
