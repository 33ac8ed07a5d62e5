// bit file into the queue stream of the including testbench
task automatic read_stream(input string path);
  int file, character;
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "cannot open bit file %s", path);
  character = $fgetc(file);
  while (character != -1) begin
    if (character == "0" || character == "1") stream.push_back(character == "1");
    else if (character != "\n" && character != "\r") $fatal(1, "bit file %s holds character %0d", path, character);
    character = $fgetc(file);
  end
  $fclose(file);
  if (stream.size() == 0) $fatal(1, "bit file %s holds no bits", path);
endtask
