* Include inside .control after setting figure_name and the vector figure_value; prints the figure, or an error line and no figure where the value is missing or not one finite number.
let figure_number = 0
let figure_number = (length(figure_value) eq 1) and (figure_value eq figure_value) and (abs(figure_value) lt 1e30)
if figure_number
  let $figure_name = figure_value
  print $figure_name
else
  echo "Error: $figure_name has no finite value"
end
unlet figure_value figure_number
