`timescale 1ns/1ps

// block-simulated parameters from the file given by +params=, one "name value" pair a line;
// blank lines and lines that start with # are skipped
package warlume_model_params;

  function automatic string file_name();
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    return path;
  endfunction

  function automatic real value(input string name);
    int fd;
    int count;
    int found = 0;
    string line;
    string key;
    real number;
    real result;
    string path;

    path = file_name();
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      count = $sscanf(line, "%s %f", key, number);
      if (count != 2)
        $fatal(1, "model: unreadable line in %s: %s", path, line);
      if (key == name) begin
        result = number;
        found++;
      end
    end
    $fclose(fd);
    if (found != 1)
      $fatal(1, "model: %s is given %0d times in %s", name, found, path);
    return result;
  endfunction

endpackage
