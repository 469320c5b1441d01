# Magic reloads the last drawn core

The second run of the core's Magic script gave metal2 spacing errors along every horizontal line, although the script had only moved the lines down. The GDS held the lines of both runs. The script's `load araqsel_core` found the araqsel_core.mag that the first run had saved in the same folder, read it, and the new run painted over the old geometry.

The script now deletes araqsel_core.mag before the load, and make layout empties build/layout before it starts Magic, so each run draws from an empty cell.
